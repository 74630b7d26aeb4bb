module soplar_enc #(
  parameter int RATE = 20,
  parameter bit CRC  = 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [31:0] word,
  output logic        busy,
  output logic        tx_out
);

  import soplar_crc_pkg::*;

  // frame layout
  localparam int PREAMBLE_BITS = 8;
  localparam int DATA_BITS     = 32;
  localparam int HEAD_BITS     = PREAMBLE_BITS + DATA_BITS;
  localparam int FRAME_BITS    = HEAD_BITS + (CRC ? 16 : 0);
  localparam int GAP_BITS      = 2;

  localparam logic [PREAMBLE_BITS-1:0] PREAMBLE = 8'b1010_1011;

  // line timing in clock cycles
  localparam int HALF_CYCLES = (RATE == 40) ? 2 : 4;
  localparam int BIT_CYCLES  = 2 * HALF_CYCLES;
  localparam int PHASE_WIDTH = $clog2(BIT_CYCLES);
  localparam int IDLE_WIDTH  = $clog2(GAP_BITS * BIT_CYCLES);

  localparam logic [PHASE_WIDTH-1:0] PHASE_LAST = PHASE_WIDTH'(BIT_CYCLES - 1);
  localparam logic [5:0]             BIT_LAST   = 6'(FRAME_BITS - 1);

  // the gap state ends a cycle before the gap does, since the idle cycle in which the next load
  // is taken is still low. a reset can end just before a clock edge, so it adds one cycle
  localparam logic [IDLE_WIDTH-1:0] GAP_LAST  = IDLE_WIDTH'(GAP_BITS * BIT_CYCLES - 2);
  localparam logic [IDLE_WIDTH-1:0] GAP_RESET = IDLE_WIDTH'(GAP_BITS * BIT_CYCLES - 1);

  if (RATE != 20 && RATE != 40) begin : g_rate_check
    $error("soplar_enc: RATE must be 20 or 40");
  end

  typedef enum logic [1:0] {
    IDLE,
    SEND,
    GAP
  } state_t;

  state_t                  state, state_next;
  logic [PHASE_WIDTH-1:0]  phase, phase_next;
  logic [5:0]              bit_index, bit_index_next;
  logic [HEAD_BITS-1:0]    shift, shift_next;
  logic [15:0]             checksum, checksum_next;
  logic [IDLE_WIDTH-1:0]   idle_left, idle_next;
  logic                    data_bit;
  logic [15:0]             checksum_step;
  logic                    line_bit;
  logic                    line_next;

  assign data_bit      = shift[HEAD_BITS-1];
  assign checksum_step = crc16_next(checksum, data_bit);

  // bit sequencing
  always_comb begin
    state_next     = state;
    phase_next     = phase;
    bit_index_next = bit_index;
    shift_next     = shift;
    checksum_next  = checksum;
    idle_next      = idle_left;

    case (state)
      IDLE: begin
        if (load) begin
          state_next     = SEND;
          phase_next     = '0;
          bit_index_next = '0;
          shift_next     = {PREAMBLE, word};
          checksum_next  = CRC_INIT;
        end
      end

      SEND: begin
        if (phase != PHASE_LAST) begin
          phase_next = phase + 1'b1;
        end else if (bit_index == BIT_LAST) begin
          state_next = GAP;
          phase_next = '0;
          idle_next  = GAP_LAST;
        end else begin
          phase_next     = '0;
          bit_index_next = bit_index + 6'd1;
          shift_next     = shift << 1;
          if (bit_index >= 6'(HEAD_BITS)) begin
            checksum_next = checksum << 1;
          end else if (bit_index >= 6'(PREAMBLE_BITS)) begin
            checksum_next = checksum_step;
          end
        end
      end

      GAP: begin
        if (idle_left == '0) state_next = IDLE;
        else                 idle_next  = idle_left - 1'b1;
      end
    endcase
  end

  // line level
  // the flop takes the level of the state being entered
  assign line_bit  = (CRC && bit_index_next >= 6'(HEAD_BITS)) ? checksum_next[15] : shift_next[HEAD_BITS-1];
  assign line_next = (state_next == SEND) && ((phase_next < PHASE_WIDTH'(HALF_CYCLES)) ? !line_bit : line_bit);

  // a reset starts a gap, so busy is set
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= GAP;
      phase     <= '0;
      bit_index <= '0;
      shift     <= '0;
      checksum  <= CRC_INIT;
      idle_left <= GAP_RESET;
      busy      <= 1'b1;
      tx_out    <= 1'b0;
    end else begin
      state     <= state_next;
      phase     <= phase_next;
      bit_index <= bit_index_next;
      shift     <= shift_next;
      checksum  <= checksum_next;
      idle_left <= idle_next;
      busy      <= (state_next != IDLE);
      tx_out    <= line_next;
    end
  end

endmodule
