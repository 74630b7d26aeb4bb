`timescale 1ps / 1ps

// Frame-level reference of the decoder, written from the line code and the framing rule rather
// than from the RTL. It gives the line bits of a frame as the encoder sends them, with its own
// bit-serial CRC, and says what the host must see for each frame of a case:
// - a frame that arrives whole, two idle bits or more after the frame before it, and whose
//   neighbour damage is over, is decoded exactly and ends with frame_good
// - a frame that loses a mid-bit pulse raises miss, holds its bits up to the lost one, and
//   never ends good
// - a frame that a false pulse or a reset hits is not judged, except that in the CRC mode it
//   must never end good with data other than what was sent
// - a frame sent closer than two idle bits behind a damaged one is outside the framing rule:
//   it is judged as a whole one, and a failure is recorded as outside the rule

package soplar_dec_ref;

  localparam int DATA_BITS      = 32;
  localparam int CHECK_BITS     = 16;
  localparam int PREAMBLE_BITS  = 8;
  localparam int GAP_RULE_BITS  = 2;
  localparam bit [0:7] PREAMBLE = 8'b1010_1011;

  typedef enum {WHOLE, CUT, UNJUDGED, OUTSIDE} verdict_t;

  typedef bit [0:DATA_BITS-1] payload_t;

  function automatic int line_bits(input bit crc);
    return PREAMBLE_BITS + DATA_BITS + (crc ? CHECK_BITS : 0);
  endfunction

  // polynomial 0x1021 from 0xFFFF, most significant bit first, no reflection, no final xor
  function automatic bit [15:0] check_of(input payload_t payload);
    bit [15:0] value;
    bit feedback;
    value = 16'hFFFF;
    for (int index = 0; index < DATA_BITS; index++) begin
      feedback = value[15] ^ payload[index];
      value    = value << 1;
      if (feedback) value = value ^ 16'h1021;
    end
    return value;
  endfunction

  function automatic bit line_bit(input payload_t payload, input bit crc, input int index);
    bit [15:0] check;
    if (index < PREAMBLE_BITS) return PREAMBLE[index];
    if (index < PREAMBLE_BITS + DATA_BITS) return payload[index - PREAMBLE_BITS];
    check = check_of(payload);
    return check[15 - (index - PREAMBLE_BITS - DATA_BITS)];
  endfunction

  // damage of a frame: the line bit whose mid-bit pulse is lost (or -1), and whether a false
  // pulse or a reset falls inside it
  function automatic verdict_t verdict(input int skip, input bit struck, input int gap_bits,
                                       input bit neighbour_damaged);
    if (skip >= 0) return CUT;
    if (struck) return UNJUDGED;
    if (neighbour_damaged && gap_bits < GAP_RULE_BITS) return OUTSIDE;
    return WHOLE;
  endfunction

  // data bits that a cut frame delivers before its miss
  function automatic int prefix_bits(input int skip);
    if (skip < PREAMBLE_BITS) return 0;
    if (skip >= PREAMBLE_BITS + DATA_BITS) return DATA_BITS;
    return skip - PREAMBLE_BITS;
  endfunction

  // a cut frame ends (bad) only when its data had started
  function automatic bit cut_ends(input int skip);
    return skip >= PREAMBLE_BITS;
  endfunction

endpackage
