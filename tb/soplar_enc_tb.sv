`timescale 1ps / 1ps

// frames are read from tx_out alone, sampled in the middle of each cycle. the CRC here is the
// bench's own, and the package is only held to its known answers

module soplar_enc_check #(
  parameter int RATE = 20,
  parameter bit CRC  = 1,
  parameter int SEED = 1
) (
  input logic clk
);

  localparam longint CLOCK_PS      = 6250;
  localparam longint FIRST_EDGE_PS = CLOCK_PS / 2;
  localparam int     HALF          = (RATE == 40) ? 2 : 4;
  localparam int     BIT           = 2 * HALF;
  localparam int     FRAME_BITS    = 8 + 32 + (CRC ? 16 : 0);
  localparam int     FRAME_CYCLES  = FRAME_BITS * BIT;
  localparam int     GAP_CYCLES    = 2 * BIT;
  localparam int     RANDOM_WORDS  = 40;
  localparam int     SHOWN         = 10;
  localparam bit [0:7] PREAMBLE    = 8'b1010_1011;

  logic        rst_n = 1'b1;
  logic        load = 1'b0;
  logic [31:0] word = '0;
  logic        busy;
  logic        tx_out;

  soplar_enc #(.RATE(RATE), .CRC(CRC)) dut (
    .clk(clk), .rst_n(rst_n), .load(load), .word(word), .busy(busy), .tx_out(tx_out)
  );

  string  name;
  int     failures = 0;
  bit     done = 1'b0;
  longint cycle = 0;
  longint last_edge_ps = -1;
  longint taken[$];

  // tally
  int frames = 0;
  int least_gaps = 0;
  int ignored_loads = 0;
  int resets = 0;
  int cut_frames = 0;
  int edge_words = 0;
  int random_words = 0;

  integer seed = SEED;

  // x^16 + x^12 + x^5 + 1 as taps, message bit first
  function automatic bit [15:0] crc_step(input bit [15:0] crc, input bit data);
    bit feedback;
    bit [15:0] next;
    feedback  = crc[15] ^ data;
    next      = {crc[14:0], feedback};
    next[5]   = crc[4] ^ feedback;
    next[12]  = crc[11] ^ feedback;
    return next;
  endfunction

  function automatic bit [15:0] crc_of_text(input string text);
    bit [15:0] crc;
    byte character;
    crc = 16'hFFFF;
    for (int index = 0; index < text.len(); index++) begin
      character = text[index];
      for (int position = 7; position >= 0; position--) crc = crc_step(crc, character[position]);
    end
    return crc;
  endfunction

  function automatic longint edge_ps(input longint index);
    return FIRST_EDGE_PS + (index - 1) * CLOCK_PS;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL %s: %s (cycle %0d)", name, what, cycle);
  endtask

  // clock edges and taken loads
  always @(posedge clk) begin
    cycle++;
    last_edge_ps = $time;
    if (rst_n === 1'b1 && load === 1'b1) begin
      if (busy === 1'b0) taken.push_back(cycle);
      else if (busy === 1'b1) ignored_loads++;
    end
  end

  // outputs change only at clock edges, or on a reset
  bit watching = 1'b0;

  always @(tx_out) begin
    if (watching && rst_n === 1'b1 && $time != last_edge_ps) fail("tx_out changed between clock edges");
  end

  always @(busy) begin
    if (watching && rst_n === 1'b1 && $time != last_edge_ps) fail("busy changed between clock edges");
  end

  // line monitor
  bit          receiving = 1'b0;
  bit          line[$];
  longint      start_cycle;
  longint      end_cycle = -1;
  longint      earliest_ps = 0;
  longint      busy_until = -1;
  longint      free_at = -1;
  bit [7:0]    busy_history = '0;
  bit [31:0]   expected[$];

  always @(negedge rst_n) begin
    watching = 1'b1;
    if (receiving) cut_frames++;
    receiving = 1'b0;
    line.delete();
    taken.delete();
    expected.delete();
    busy_until = -1;
    free_at    = -1;
  end

  // the line stays low for two bits from the release, and busy falls two bits after the last
  // clock edge before it
  always @(posedge rst_n) begin
    earliest_ps = $time + GAP_CYCLES * CLOCK_PS;
    busy_until  = cycle + GAP_CYCLES - 1;
    free_at     = cycle + GAP_CYCLES;
    end_cycle   = -1;
  end

  task automatic frame_start(input longint first_high);
    start_cycle = first_high - HALF;
    if (edge_ps(start_cycle) < earliest_ps) begin
      if (end_cycle < 0) fail($sformatf("frame starts %0d ps after the reset", edge_ps(start_cycle) - (earliest_ps - GAP_CYCLES * CLOCK_PS)));
      else fail($sformatf("frame starts %0d cycles after the last one, %0d least", start_cycle - end_cycle, GAP_CYCLES));
    end else if (end_cycle >= 0 && start_cycle - end_cycle == GAP_CYCLES) begin
      least_gaps++;
    end
    if (busy_history[HALF-1:0] != {HALF{1'b1}}) fail("busy low in the first half bit");
    while (taken.size() > 0 && taken[0] < start_cycle) begin
      fail($sformatf("load taken at cycle %0d gave no frame", taken[0]));
      void'(taken.pop_front());
    end
    if (taken.size() > 0 && taken[0] == start_cycle) void'(taken.pop_front());
    else fail("frame does not start at a taken load");
    receiving = 1'b1;
    line.delete();
    repeat (HALF) line.push_back(1'b0);
  endtask

  task automatic frame_end();
    bit [0:FRAME_BITS-1] bits;
    bit [31:0] data;
    bit [15:0] crc;
    bit [15:0] sent;
    bit        coded;
    coded = 1'b1;
    for (int index = 0; index < FRAME_BITS; index++) begin
      bits[index] = line[index * BIT + HALF];
      for (int step = 0; step < BIT; step++) begin
        if (line[index * BIT + step] != ((step < HALF) ? !bits[index] : bits[index])) coded = 1'b0;
      end
    end
    if (!coded) fail("line is not Manchester coded");
    if (bits[0:7] != PREAMBLE) fail($sformatf("preamble %b", bits[0:7]));

    data = bits[8:39];
    crc  = 16'hFFFF;
    for (int index = 0; index < 32; index++) crc = crc_step(crc, data[31 - index]);
    if (CRC) begin
      for (int index = 0; index < 16; index++) sent[15 - index] = bits[40 + index];
      if (sent != crc) fail($sformatf("CRC %h sent for %h, %h expected", sent, data, crc));
    end

    if (expected.size() == 0) begin
      fail($sformatf("frame of %h was not loaded", data));
    end else begin
      if (data != expected[0]) fail($sformatf("data %h, %h loaded", data, expected[0]));
      void'(expected.pop_front());
    end

    frames++;
    receiving   = 1'b0;
    end_cycle   = start_cycle + FRAME_CYCLES;
    earliest_ps = edge_ps(end_cycle) + GAP_CYCLES * CLOCK_PS;
    busy_until  = end_cycle + GAP_CYCLES - 2;
    free_at     = end_cycle + GAP_CYCLES - 1;
  endtask

  always @(negedge clk) begin
    if (watching) begin
      if ($isunknown(busy) || $isunknown(tx_out)) fail($sformatf("outputs unknown: busy %b tx_out %b", busy, tx_out));

      if (rst_n !== 1'b1) begin
        if (tx_out !== 1'b0) fail("line not low in reset");
      end else begin
        if (!receiving && tx_out === 1'b1) frame_start(cycle);
        if (receiving) begin
          line.push_back(tx_out);
          if (busy !== 1'b1) fail("busy low in a frame");
          if (line.size() == FRAME_CYCLES) frame_end();
        end else begin
          if (cycle <= busy_until && busy !== 1'b1) fail("busy low in the gap");
          if (cycle == free_at && busy !== 1'b0) fail("busy still high after the gap");
        end
      end
      busy_history = {busy_history[6:0], busy === 1'b1};
    end
  end

  // driver
  bit [31:0] held[$];

  task automatic expect_word(input bit [31:0] value);
    expected.push_back(value);
  endtask

  // load stays high and the word is a decoy while busy, so each free cycle takes the next word
  task automatic send_held();
    load = 1'b1;
    foreach (held[index]) begin
      forever begin
        @(negedge clk);
        if (busy === 1'b0) break;
        word = $urandom(seed);
      end
      word = held[index];
      @(posedge clk);
      expect_word(held[index]);
    end
    @(negedge clk);
    load = 1'b0;
    word = $urandom(seed);
    held.delete();
  endtask

  // one load pulse, delay cycles after busy falls, then decoy loads while busy
  task automatic send_pulse(input bit [31:0] value, input int delay, input int decoys);
    forever begin
      @(negedge clk);
      if (busy === 1'b0) break;
    end
    repeat (delay) @(negedge clk);
    load = 1'b1;
    word = value;
    @(posedge clk);
    expect_word(value);
    @(negedge clk);
    load = 1'b0;
    repeat (decoys) begin
      repeat ($urandom(seed) % 60) @(negedge clk);
      if (busy === 1'b1) begin
        load = 1'b1;
        word = $urandom(seed);
        @(negedge clk);
        load = 1'b0;
      end
    end
  endtask

  // a reset this many cycles after a frame's load, with the load held through it
  task automatic reset_after(input bit [31:0] value, input int cycles, input longint hold_ps);
    send_pulse(value, 0, 0);
    repeat (cycles) @(negedge clk);
    #(1000);
    rst_n = 1'b0;
    resets++;
    load = 1'b1;
    word = $urandom(seed);
    #(hold_ps);
    rst_n = 1'b1;
    repeat (2) held.push_back($urandom(seed));
    send_held();
  endtask

  initial begin
    name = $sformatf("r%0d crc%0d", RATE, CRC);

    if (crc_of_text("123456789") != 16'h29B1) fail("bench CRC of \"123456789\" is not 29b1");
    if (crc_of_text("123456788") != 16'h3990) fail("bench CRC of \"123456788\" is not 3990");

    // power-up reset, then edge words back to back from its release
    #(1000);
    rst_n = 1'b0;
    load  = 1'bx;
    word  = 'x;
    repeat (3) @(negedge clk);
    load = 1'b1;
    #(1700);
    rst_n = 1'b1;
    held = '{32'h0000_0000, 32'hFFFF_FFFF, 32'hAAAA_AAAA, 32'h5555_5555, 32'h8000_0000, 32'h0000_0001};
    edge_words = held.size();
    send_held();

    // random words, every third loaded as soon as busy falls
    for (int index = 0; index < RANDOM_WORDS; index++) begin
      send_pulse($urandom(seed), (index % 3 == 0) ? 0 : $urandom(seed) % 12, 3);
    end
    random_words = RANDOM_WORDS;

    // resets in the preamble, in the data, near the end of the frame and in the gap
    reset_after($urandom(seed), HALF + 1, 2 * CLOCK_PS);
    reset_after($urandom(seed), FRAME_CYCLES / 2, 3 * CLOCK_PS);
    reset_after($urandom(seed), FRAME_CYCLES - 3 * BIT, 1000);
    reset_after($urandom(seed), FRAME_CYCLES + BIT, 2 * CLOCK_PS);

    repeat (4) held.push_back($urandom(seed));
    send_held();

    forever begin
      @(negedge clk);
      if (busy === 1'b0) break;
    end
    repeat (2 * GAP_CYCLES) @(negedge clk);
    if (receiving) fail("frame still running at the end");
    if (expected.size() != 0) fail($sformatf("%0d loaded words never sent", expected.size()));
    if (taken.size() != 0) fail($sformatf("%0d taken loads gave no frame", taken.size()));
    $display("%s: %0d frames checked (%0d edge words, %0d random), %0d at the least gap, %0d loads ignored while busy, %0d resets cutting %0d frames",
             name, frames, edge_words, random_words, least_gaps, ignored_loads, resets, cut_frames);
    done = 1'b1;
  end

endmodule

module soplar_enc_tb;

  import soplar_crc_pkg::*;

  localparam longint CLOCK_PS   = 6250;
  localparam longint MAX_CYCLES = 200_000;

  logic clk = 1'b0;
  int   failures = 0;

  always #(CLOCK_PS / 2) clk = ~clk;

  soplar_enc_check #(.RATE(20), .CRC(0), .SEED(11)) r20_crc0 (.clk(clk));
  soplar_enc_check #(.RATE(20), .CRC(1), .SEED(12)) r20_crc1 (.clk(clk));
  soplar_enc_check #(.RATE(40), .CRC(0), .SEED(13)) r40_crc0 (.clk(clk));
  soplar_enc_check #(.RATE(40), .CRC(1), .SEED(14)) r40_crc1 (.clk(clk));

  function automatic logic [15:0] package_crc(input string text);
    logic [15:0] crc;
    byte character;
    crc = CRC_INIT;
    for (int index = 0; index < text.len(); index++) begin
      character = text[index];
      for (int position = 7; position >= 0; position--) crc = crc16_next(crc, character[position]);
    end
    return crc;
  endfunction

  // known answers of the package
  task automatic known_answer(input string text, input logic [15:0] answer);
    logic [15:0] crc;
    crc = package_crc(text);
    $display("package CRC of \"%s\": %h", text, crc);
    if (crc !== answer) begin
      failures++;
      $display("FAIL package: CRC of \"%s\" is %h, %h expected", text, crc, answer);
    end
  endtask

  initial begin
    known_answer("123456789", 16'h29B1);
    known_answer("123456788", 16'h3990);

    fork
      wait (r20_crc0.done && r20_crc1.done && r40_crc0.done && r40_crc1.done);
      begin
        repeat (MAX_CYCLES) @(posedge clk);
        failures++;
        $display("FAIL bench: not finished after %0d cycles", MAX_CYCLES);
      end
    join_any

    failures += r20_crc0.failures + r20_crc1.failures + r40_crc0.failures + r40_crc1.failures;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
