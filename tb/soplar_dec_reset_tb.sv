`timescale 1ps / 1ps

// rst_n and pulse start unknown, so only the reset can clear the outputs. Every output is
// sampled on both clock edges and on each of its own changes.

module soplar_dec_reset_tb;

  localparam longint CLOCK_PS   = 6250;
  localparam longint PULSE_PS   = 3000;
  localparam int     FRAME_BITS = 32;
  localparam bit [0:7] PREAMBLE = 8'b1010_1011;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic pulse = 1'bx;
  logic [3:0] out20;
  logic [3:0] out40;
  bit   checking = 1'b0;
  bit   [7:0] unknown = '0;
  int   bits20 = 0;
  int   bits40 = 0;

  string names[8] = '{"r20 data", "r20 valid", "r20 locked", "r20 miss",
                      "r40 data", "r40 valid", "r40 locked", "r40 miss"};

  always #(CLOCK_PS / 2) clk = ~clk;

  soplar_dec #(.RATE(20)) dut20 (
    .clk(clk), .rst_n(rst_n), .pulse(pulse),
    .data(out20[3]), .valid(out20[2]), .locked(out20[1]), .miss(out20[0])
  );

  soplar_dec #(.RATE(40)) dut40 (
    .clk(clk), .rst_n(rst_n), .pulse(pulse),
    .data(out40[3]), .valid(out40[2]), .locked(out40[1]), .miss(out40[0])
  );

  task automatic sample();
    logic [7:0] outputs;
    outputs = {out40, out20};
    for (int index = 0; index < 8; index++) begin
      if ($isunknown(outputs[index]) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown after reset: %s at %0d ps", names[7 - index], $time);
      end
    end
  endtask

  always @(clk or out20 or out40) begin
    if (checking) sample();
  end

  always @(posedge clk) begin
    if (checking && out20[2] === 1'b1) bits20++;
    if (checking && out40[2] === 1'b1) bits40++;
  end

  // one frame of PRBS7 data at a rate, as one 3 ns pulse per transition of the Manchester line
  task automatic send_frame(input int rate, input int seed);
    longint half_ps;
    bit [6:0] state;
    bit level;
    bit value;
    half_ps = 1_000_000 / rate / 2 + 7;
    state   = seed[6:0] | 7'h01;
    level   = 1'b0;
    for (int index = 0; index < 8 + FRAME_BITS; index++) begin
      if (index < 8) begin
        value = PREAMBLE[index];
      end else begin
        value = state[6] ^ state[5];
        state = {state[5:0], value};
      end
      if (!value != level) begin
        pulse = 1'b1;
        #(PULSE_PS);
        pulse = 1'b0;
        #(half_ps - PULSE_PS);
      end else begin
        #(half_ps);
      end
      pulse = 1'b1;
      #(PULSE_PS);
      pulse = 1'b0;
      #(half_ps - PULSE_PS);
      level = value;
    end
  endtask

  initial begin
    // before reset: pulse unknown, then edges into and out of unknown with rst_n unknown and high
    #(2 * CLOCK_PS);
    pulse = 1'b0;
    #(CLOCK_PS);
    pulse = 1'bx;
    #(CLOCK_PS);
    pulse = 1'b1;
    rst_n = 1'b1;
    #(PULSE_PS);
    pulse = 1'b0;
    #(CLOCK_PS);
    pulse = 1'bx;
    #(2 * CLOCK_PS + 1100);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    sample();
    #(3 * CLOCK_PS);
    // pulse unknown and then active while rst_n is low
    pulse = 1'b0;
    #(2 * CLOCK_PS);
    pulse = 1'bx;
    #(2 * CLOCK_PS);
    pulse = 1'b0;
    fork
      send_frame(20, 5);
      begin
        #(300_000 + 1100);
        rst_n = 1'b1;
      end
    join
    #(200_000);
    send_frame(20, 9);
    #(200_000);
    send_frame(40, 17);
    #(200_000);
    // rst_n falls in mid-frame and rises while a pulse is high
    fork
      send_frame(20, 33);
      begin
        #(700_000 + 1100);
        rst_n = 1'b0;
        wait (pulse === 1'b1);
        #(1000);
        rst_n = 1'b1;
      end
    join
    #(200_000);
    send_frame(40, 65);
    #(200_000);
    send_frame(20, 101);
    #(200_000);
    $display("bits decoded after reset: %0d at 20 Mb/s, %0d at 40 Mb/s", bits20, bits40);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
