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
  logic [3:0][5:0] outputs;
  bit   checking = 1'b0;
  bit   [23:0] unknown = '0;
  int   bits20 = 0;
  int   bits40 = 0;

  string modes[4] = '{"r20", "r20 crc", "r40", "r40 crc"};
  string ports[6] = '{"frame_good", "frame_done", "miss", "locked", "valid", "data"};

  always #(CLOCK_PS / 2) clk = ~clk;

  for (genvar mode = 0; mode < 4; mode++) begin : g_dut
    soplar_dec #(.RATE(mode < 2 ? 20 : 40), .CRC(mode % 2)) dut (
      .clk(clk), .rst_n(rst_n), .pulse(pulse),
      .data(outputs[mode][5]), .valid(outputs[mode][4]), .locked(outputs[mode][3]), .miss(outputs[mode][2]),
      .frame_done(outputs[mode][1]), .frame_good(outputs[mode][0])
    );
  end

  // Icarus's $isunknown reads a known value as unknown on a concatenation or a variable bit
  // select, so each bit is compared with 0 and 1
  task automatic sample();
    logic [23:0] flat;
    flat = outputs;
    for (int mode = 0; mode < 4; mode++) begin
      for (int port = 0; port < 6; port++) begin
        if (flat[6 * mode + port] !== 1'b0 && flat[6 * mode + port] !== 1'b1 && !unknown[6 * mode + port]) begin
          unknown[6 * mode + port] = 1'b1;
          $display("unknown after reset: %s %s at %0d ps", modes[mode], ports[port], $time);
        end
      end
    end
  endtask

  always @(clk or outputs) begin
    if (checking) sample();
  end

  always @(posedge clk) begin
    if (checking && outputs[0][4] === 1'b1) bits20++;
    if (checking && outputs[2][4] === 1'b1) bits40++;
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
