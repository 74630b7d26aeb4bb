package soplar_crc_pkg;

  // CRC-16/CCITT, no reflection and no final XOR
  localparam logic [15:0] CRC_POLY = 16'h1021;
  localparam logic [15:0] CRC_INIT = 16'hFFFF;

  // one message bit, most significant bit of the message first
  // shifts stand in for bit selects, which Icarus can't follow inside the always_comb blocks
  // that call this
  function automatic logic [15:0] crc16_next(input logic [15:0] crc, input logic bit_in);
    logic feedback;
    feedback   = (crc >> 15) != 16'(bit_in);
    crc16_next = (crc << 1) ^ (feedback ? CRC_POLY : 16'h0000);
  endfunction

endpackage
