`timescale 1ns / 100ps

// The shim cannot take Icarus back when ngspice rejects a time step, and reports
// any step back longer than one tick. The benches cap the step at 50 ps, so a
// 100 ps tick hides every such step; the clock comes from ngspice, so the tick
// only quantises when inputs are seen.

// d_cosim maps the first node of each port list to the msb, so the deck lists
// [clk rst_n pulse] and [data valid locked miss frame_done frame_good] in this order
module soplar_dec_cosim #(
  parameter int RATE = 20,
  parameter bit CRC  = 1'b0
) (
  input  logic [2:0] din,
  output logic [5:0] dout
);

  soplar_dec #(
    .RATE(RATE),
    .CRC (CRC)
  ) decoder (
    .clk       (din[2]),
    .rst_n     (din[1]),
    .pulse     (din[0]),
    .data      (dout[5]),
    .valid     (dout[4]),
    .locked    (dout[3]),
    .miss      (dout[2]),
    .frame_done(dout[1]),
    .frame_good(dout[0])
  );

endmodule
