module soplar_dec #(
  parameter int RATE = 20
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pulse,
  output logic data,
  output logic valid,
  output logic locked,
  output logic miss
);

  // interval windows in timing units (clock cycles, or half cycles at RATE = 40)
  localparam int STEP       = (RATE == 40) ? 2 : 1;
  localparam int BLANK_MAX  = 2;
  localparam int HALF_MIN   = 3;
  localparam int HALF_MAX   = 5;
  localparam int FULL_MIN   = 7;
  localparam int FULL_MAX   = 9;
  localparam int MID_MAX    = 9;
  localparam int FRAME_BITS = 32;

  localparam logic [3:0] SATURATE = 4'd15;

  if (RATE != 20 && RATE != 40) begin : g_rate_check
    $error("soplar_dec: RATE must be 20 or 40");
  end

  typedef enum logic [1:0] {
    HUNT,
    PREAMBLE,
    PAYLOAD
  } state_t;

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
  logic       strobe;
  logic       early;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rise_sync <= '0;
    else        rise_sync <= {rise_sync[1:0], capture};
  end

  generate
    if (RATE == 40) begin : g_dual_edge
      logic [1:0] fall_sync;
      logic       fall_retimed;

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

      assign early  = rise_sync[2] ^ fall_retimed;
      assign strobe = early | (fall_retimed ^ rise_sync[1]);
    end else begin : g_single_edge
      assign early  = 1'b0;
      assign strobe = rise_sync[2] ^ rise_sync[1];
    end
  endgenerate

  // interval timing
  logic [3:0] elapsed;
  logic [3:0] elapsed_mid;
  logic [3:0] interval;
  logic [3:0] interval_mid;
  logic [3:0] restart;
  logic       accept;
  logic       half;
  logic       full;
  logic       mid_event;

  assign interval     = elapsed - {3'b000, early};
  assign interval_mid = elapsed_mid - {3'b000, early};
  assign restart      = 4'(STEP) + {3'b000, early};

  assign accept = strobe && (interval > 4'(BLANK_MAX));
  assign half   = (interval >= 4'(HALF_MIN)) && (interval <= 4'(HALF_MAX));
  assign full   = (interval >= 4'(FULL_MIN)) && (interval <= 4'(FULL_MAX));

  function automatic logic [3:0] advance(input logic [3:0] count);
    return (count > SATURATE - 4'(STEP)) ? SATURATE : count + 4'(STEP);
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
  state_t     state, state_next;
  logic [1:0] full_count, full_count_next;
  logic       boundary, boundary_next;
  logic       last_bit, last_bit_next;
  logic [4:0] bit_count, bit_count_next;
  logic       emit;
  logic       bit_value;
  logic       lost;

  always_comb begin
    state_next      = state;
    full_count_next = full_count;
    boundary_next   = boundary;
    last_bit_next   = last_bit;
    bit_count_next  = bit_count;
    mid_event       = 1'b0;
    emit            = 1'b0;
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
        // a cycle without a pulse at elapsed_mid >= MID_MAX leaves no slot inside
        // the window, so the loss is flagged without waiting for the next cycle
        if (accept ? (interval_mid > 4'(MID_MAX)) : (elapsed_mid >= 4'(MID_MAX))) begin
          lost       = 1'b1;
          state_next = HUNT;
        end else if (accept) begin
          if (!boundary && full) begin
            mid_event = 1'b1;
            emit      = (state == PAYLOAD);
            bit_value = ~last_bit;
          end else if (!boundary && half) begin
            boundary_next = 1'b1;
          end else if (boundary && half) begin
            mid_event     = 1'b1;
            boundary_next = 1'b0;
            emit          = (state == PAYLOAD);
            bit_value     = last_bit;
            if (state == PREAMBLE) begin
              state_next     = PAYLOAD;
              last_bit_next  = 1'b1;
              bit_count_next = '0;
            end
          end else begin
            state_next = HUNT;
          end
        end

        if (emit) begin
          last_bit_next  = bit_value;
          bit_count_next = bit_count + 5'd1;
          if (bit_count == 5'(FRAME_BITS - 1)) state_next = HUNT;
        end

        if (state_next == HUNT) begin
          full_count_next = '0;
          boundary_next   = 1'b0;
        end
      end

      default: begin
        state_next = HUNT;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= HUNT;
      full_count <= '0;
      boundary   <= 1'b0;
      last_bit   <= 1'b0;
      bit_count  <= '0;
    end else begin
      state      <= state_next;
      full_count <= full_count_next;
      boundary   <= boundary_next;
      last_bit   <= last_bit_next;
      bit_count  <= bit_count_next;
    end
  end

  // outputs
  // locked stays asserted through the valid cycle of the last bit of a frame
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data   <= 1'b0;
      valid  <= 1'b0;
      locked <= 1'b0;
      miss   <= 1'b0;
    end else begin
      if (emit) data <= bit_value;
      valid  <= emit;
      locked <= (state_next != HUNT) || emit;
      miss   <= lost;
    end
  end

endmodule
