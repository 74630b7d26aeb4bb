module soplar_dec
  import soplar_crc_pkg::*;
#(
  parameter int RATE = 20,
  parameter bit CRC  = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pulse,
  output logic data,
  output logic valid,
  output logic locked,
  output logic miss,
  output logic frame_done,
  output logic frame_good
);

  // interval windows in half clock periods
  // each end of an interval lands on the next clock edge of either sense, so an interval of
  // t units measures floor(t) or ceil(t). at RATE = 20 a real half bit (7.6 to 8.4 units with
  // 1% rate error and 0.5 ns jitter at each end) measures 7 to 9 and a bit (15.5 to 16.5)
  // measures 15 to 17, while a reflection 6 units (18.75 ns) or less behind measures 6 at most.
  // at RATE = 40 a real half bit (3.6 to 4.4 units) measures 3 to 5, so only a reflection less
  // than 2 units (6.25 ns) behind is always dropped
  localparam int HALF_MIN   = (RATE == 40) ? 3 : 7;
  localparam int HALF_MAX   = (RATE == 40) ? 5 : 9;
  localparam int FULL_MIN   = (RATE == 40) ? 7 : 15;
  localparam int FULL_MAX   = (RATE == 40) ? 9 : 17;
  localparam int DATA_BITS  = 32;
  localparam int FRAME_BITS = CRC ? DATA_BITS + 16 : DATA_BITS;

  localparam logic [4:0] SATURATE = 5'd31;

  if (RATE != 20 && RATE != 40) begin : g_rate_check
    $error("soplar_dec: RATE must be 20 or 40");
  end

  typedef enum logic [1:0] {
    HUNT,
    PREAMBLE,
    PAYLOAD
  } state_t;

  state_t state, state_next;

  // pulse capture
  // the toggle flop is clocked by the receiver output and cleared only by rst_n,
  // so a pulse that arrives while the clock domain handles the previous one is kept
  logic capture;

  always_ff @(posedge pulse or negedge rst_n) begin
    if (!rst_n) capture <= 1'b0;
    else        capture <= ~capture;
  end

  // synchroniser
  logic [2:0] rise_sync;
  logic [1:0] fall_sync;
  logic       fall_retimed;
  logic       early_hit;
  logic       late_hit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rise_sync <= '0;
    else        rise_sync <= {rise_sync[1:0], capture};
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) fall_sync <= '0;
    else        fall_sync <= {fall_sync[0], capture};
  end

  // fall_retimed holds the sample taken half a cycle after rise_sync[2] and
  // half a cycle before rise_sync[1], over a half-period path
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) fall_retimed <= 1'b0;
    else        fall_retimed <= fall_sync[1];
  end

  assign early_hit = rise_sync[2] ^ fall_retimed;
  assign late_hit  = fall_retimed ^ rise_sync[1];

  // interval timing
  logic [4:0] elapsed;
  logic [4:0] elapsed_mid;
  logic [4:0] interval;
  logic [4:0] interval_mid;
  logic [4:0] restart;
  logic       take_early;
  logic       take_late;
  logic       early;
  logic       accept;
  logic       half;
  logic       full;
  logic       mid_event;

  function automatic logic admissible(input logic [4:0] span, input logic hunting);
    logic in_half;
    logic in_full;
    in_half = (span >= 5'(HALF_MIN)) && (span <= 5'(HALF_MAX));
    in_full = (span >= 5'(FULL_MIN)) && (span <= 5'(FULL_MAX));
    admissible = in_half || in_full || (hunting && span > 5'(FULL_MAX));
  endfunction

  // a reflection and the next real pulse can fall in the two halves of one cycle, 5 ns
  // apart at worst, so each half is judged on its own and the earlier one taken first
  assign take_early = early_hit && admissible(elapsed - 5'd1, state == HUNT);
  assign take_late  = late_hit && !take_early && admissible(elapsed, state == HUNT);
  assign accept     = take_early || take_late;
  assign early      = take_early;

  assign interval     = elapsed - {4'b0000, early};
  assign interval_mid = elapsed_mid - {4'b0000, early};
  assign restart      = 5'd2 + {4'b0000, early};

  assign half = (interval >= 5'(HALF_MIN)) && (interval <= 5'(HALF_MAX));
  assign full = (interval >= 5'(FULL_MIN)) && (interval <= 5'(FULL_MAX));

  function automatic logic [4:0] advance(input logic [4:0] count);
    advance = (count > SATURATE - 5'd2) ? SATURATE : count + 5'd2;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      elapsed     <= SATURATE;
      elapsed_mid <= SATURATE;
    end else begin
      elapsed     <= accept ? restart : advance(elapsed);
      elapsed_mid <= mid_event ? restart : advance(elapsed_mid);
    end
  end

  // frame state
  logic [1:0] full_count, full_count_next;
  logic       boundary, boundary_next;
  logic       last_bit, last_bit_next;
  logic [5:0] bit_count, bit_count_next;
  logic [15:0] check, check_next;
  logic       take;
  logic       emit;
  logic       bit_value;
  logic       lost;
  logic       ended;
  logic       passed;

  always_comb begin
    state_next      = state;
    full_count_next = full_count;
    boundary_next   = boundary;
    last_bit_next   = last_bit;
    bit_count_next  = bit_count;
    check_next      = check;
    mid_event       = 1'b0;
    take            = 1'b0;
    bit_value       = last_bit;
    lost            = 1'b0;

    case (state)
      HUNT: begin
        mid_event = accept;
        if (accept) begin
          if (!full) begin
            full_count_next = '0;
          end else if (full_count == 2'd2) begin
            state_next      = PREAMBLE;
            full_count_next = '0;
            boundary_next   = 1'b0;
          end else begin
            full_count_next = full_count + 2'd1;
          end
        end
      end

      PREAMBLE, PAYLOAD: begin
        // a cycle without a pulse at elapsed_mid >= FULL_MAX leaves no slot inside
        // the window, so the loss is flagged without waiting for the next cycle
        if (accept ? (interval_mid > 5'(FULL_MAX)) : (elapsed_mid >= 5'(FULL_MAX))) begin
          lost       = 1'b1;
          state_next = HUNT;
        end else if (accept) begin
          if (!boundary && full) begin
            mid_event = 1'b1;
            take      = (state == PAYLOAD);
            bit_value = ~last_bit;
          end else if (!boundary && half) begin
            boundary_next = 1'b1;
          end else if (boundary && half) begin
            mid_event     = 1'b1;
            boundary_next = 1'b0;
            take          = (state == PAYLOAD);
            bit_value     = last_bit;
            if (state == PREAMBLE) begin
              state_next     = PAYLOAD;
              last_bit_next  = 1'b1;
              bit_count_next = '0;
              check_next     = CRC_INIT;
            end
          end
        end

        // the check bits run through the same register, which then holds zero
        if (take) begin
          last_bit_next  = bit_value;
          bit_count_next = bit_count + 6'd1;
          check_next     = crc16_next(check, bit_value);
          if (bit_count == 6'(FRAME_BITS - 1)) state_next = HUNT;
        end

        if (state_next == HUNT) begin
          full_count_next = '0;
          boundary_next   = 1'b0;
        end
      end

    endcase
  end

  assign emit   = take && (bit_count < 6'(DATA_BITS));
  assign ended  = (take && bit_count == 6'(FRAME_BITS - 1)) || (lost && state == PAYLOAD);
  assign passed = take && bit_count == 6'(FRAME_BITS - 1) && (!CRC || check_next == 16'h0000);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= HUNT;
      full_count <= '0;
      boundary   <= 1'b0;
      last_bit   <= 1'b0;
      bit_count  <= '0;
      check      <= CRC_INIT;
    end else begin
      state      <= state_next;
      full_count <= full_count_next;
      boundary   <= boundary_next;
      last_bit   <= last_bit_next;
      bit_count  <= bit_count_next;
      check      <= check_next;
    end
  end

  // outputs
  // locked stays asserted through the cycle that ends a frame; a miss after the start of the
  // data ends the frame too, as a bad one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data       <= 1'b0;
      valid      <= 1'b0;
      locked     <= 1'b0;
      miss       <= 1'b0;
      frame_done <= 1'b0;
      frame_good <= 1'b0;
    end else begin
      if (emit) data <= bit_value;
      valid      <= emit;
      locked     <= (state_next != HUNT) || take;
      miss       <= lost;
      frame_done <= ended;
      frame_good <= passed;
    end
  end

endmodule
