`timescale 1ps / 1ps

// rst_n, load and word start unknown, so only the reset can clear the outputs. Every output is
// sampled on both clock edges and on each of its own changes.

module soplar_enc_reset_tb;

  localparam longint CLOCK_PS = 6250;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        load = 1'bx;
  logic [31:0] word = 'x;
  logic [1:0]  out20_plain;
  logic [1:0]  out20_crc;
  logic [1:0]  out40_plain;
  logic [1:0]  out40_crc;
  bit          checking = 1'b0;
  bit   [7:0]  unknown = '0;
  int          started[4] = '{0, 0, 0, 0};
  integer      seed = 29;

  string names[8] = '{"r20 crc0 busy", "r20 crc0 tx_out", "r20 crc1 busy", "r20 crc1 tx_out",
                      "r40 crc0 busy", "r40 crc0 tx_out", "r40 crc1 busy", "r40 crc1 tx_out"};

  always #(CLOCK_PS / 2) clk = ~clk;

  soplar_enc #(.RATE(20), .CRC(0)) enc20_plain (
    .clk(clk), .rst_n(rst_n), .load(load), .word(word), .busy(out20_plain[1]), .tx_out(out20_plain[0])
  );

  soplar_enc #(.RATE(20), .CRC(1)) enc20_crc (
    .clk(clk), .rst_n(rst_n), .load(load), .word(word), .busy(out20_crc[1]), .tx_out(out20_crc[0])
  );

  soplar_enc #(.RATE(40), .CRC(0)) enc40_plain (
    .clk(clk), .rst_n(rst_n), .load(load), .word(word), .busy(out40_plain[1]), .tx_out(out40_plain[0])
  );

  soplar_enc #(.RATE(40), .CRC(1)) enc40_crc (
    .clk(clk), .rst_n(rst_n), .load(load), .word(word), .busy(out40_crc[1]), .tx_out(out40_crc[0])
  );

  task automatic sample();
    logic [7:0] outputs;
    outputs = {out20_plain, out20_crc, out40_plain, out40_crc};
    for (int index = 0; index < 8; index++) begin
      if ($isunknown(outputs[index]) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("unknown after reset: %s at %0d ps", names[7 - index], $time);
      end
    end
  endtask

  always @(clk or out20_plain or out20_crc or out40_plain or out40_crc) begin
    if (checking) sample();
  end

  always @(posedge out20_plain[1]) if (checking && rst_n === 1'b1) started[0]++;
  always @(posedge out20_crc[1])   if (checking && rst_n === 1'b1) started[1]++;
  always @(posedge out40_plain[1]) if (checking && rst_n === 1'b1) started[2]++;
  always @(posedge out40_crc[1])   if (checking && rst_n === 1'b1) started[3]++;

  // load pulses of one cycle, the word unknown between them
  task automatic pulse_loads(input int count, input int spacing);
    repeat (count) begin
      @(negedge clk);
      load = 1'b1;
      word = $urandom(seed);
      @(negedge clk);
      load = 1'b0;
      word = 'x;
      repeat (spacing) @(negedge clk);
    end
  endtask

  // load held high, the word changing every few cycles
  task automatic held_loads(input int cycles);
    word = $urandom(seed);
    load = 1'b1;
    for (int index = 1; index < cycles; index++) begin
      @(negedge clk);
      if (index % 7 == 0) word = $urandom(seed);
    end
    load = 1'b0;
    word = 'x;
  endtask

  initial begin
    // before reset: inputs unknown, then known with rst_n unknown and high
    #(2 * CLOCK_PS);
    load = 1'b0;
    #(CLOCK_PS);
    load = 1'b1;
    word = 32'hFFFF_0000;
    #(CLOCK_PS);
    rst_n = 1'b1;
    load  = 1'bx;
    #(2 * CLOCK_PS + 1100);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    sample();

    // inputs unknown and active while rst_n is low
    #(2 * CLOCK_PS);
    load = 1'b1;
    word = 32'h1234_5678;
    #(2 * CLOCK_PS);
    load = 1'bx;
    word = 'x;
    #(2 * CLOCK_PS);
    load = 1'b0;
    #(1100);
    rst_n = 1'b1;

    pulse_loads(6, 3);
    pulse_loads(4, 90);
    held_loads(2000);

    // rst_n falls in mid-frame with the load held, and rises on a clock edge
    load = 1'b1;
    word = $urandom(seed);
    repeat (150) @(negedge clk);
    #(1100);
    rst_n = 1'b0;
    @(posedge clk);
    @(posedge clk);
    rst_n = 1'b1;
    held_loads(1000);

    // a reset of one nanosecond between clock edges
    pulse_loads(2, 0);
    repeat (40) @(negedge clk);
    #(1100);
    rst_n = 1'b0;
    #(1000);
    rst_n = 1'b1;
    pulse_loads(8, 20);
    repeat (1000) @(negedge clk);

    $display("frames started after reset: %0d, %0d, %0d, %0d (r20 crc0, r20 crc1, r40 crc0, r40 crc1)",
             started[0], started[1], started[2], started[3]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
