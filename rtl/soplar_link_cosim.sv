`timescale 1ns / 100ps

// The encoder and the decoder share one Icarus run, because a second ivlng instance in the same
// ngspice run finds its simulation already run. Each keeps its own clock and reset. The word is
// a parameter, since 32 more bridges would only carry a constant.

// d_cosim maps the first node of each port list to the msb, so the deck lists
// [tx_clk tx_rst_n load clk rst_n pulse] and
// [busy tx_out data valid locked miss frame_done frame_good] in this order
module soplar_link_cosim #(
  parameter int          RATE = 20,
  parameter logic [31:0] WORD = '0
) (
  input  logic [5:0] din,
  output logic [7:0] dout
);

  soplar_enc #(
    .RATE(RATE),
    .CRC (1'b1)
  ) encoder (
    .clk   (din[5]),
    .rst_n (din[4]),
    .load  (din[3]),
    .word  (WORD),
    .busy  (dout[7]),
    .tx_out(dout[6])
  );

  soplar_dec_cosim #(
    .RATE(RATE),
    .CRC (1'b1)
  ) decoder (
    .din (din[2:0]),
    .dout(dout[5:0])
  );

endmodule
