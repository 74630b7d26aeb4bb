`timescale 1ps / 1ps

// The transmitter's Manchester line idles low and a one rises at mid-bit; each transition
// gives one 3 ns pulse. Cases named in the file given by +listed=FILE are run and reported as
// listed misses, and are not counted in failures.

module soplar_dec_tb;

  localparam longint CLOCK_PS      = 6250;
  localparam longint FIRST_RISE_PS = CLOCK_PS / 2;
  localparam longint PULSE_PS      = 3000;
  localparam longint JITTER_PS     = 500;
  localparam int     FRAME_BITS    = 32;
  localparam int     LINE_BITS     = 8 + FRAME_BITS;
  localparam bit [0:7] PREAMBLE    = 8'b1010_1011;

  // frames start after the case's reset and this many cycles; frames of one case are this many
  // bits apart at their ends; a case ends this long after its last pulse
  localparam longint LEAD_CYCLES = 16;
  localparam int     GAP_BITS    = 4;
  localparam longint TAIL_PS     = 150_000;

  // what a frame's decoded bits must be
  localparam int CLEAN    = 0;
  localparam int PREFIX   = 1;
  localparam int ANYTHING = 2;

  localparam real SLOW = 1.01;
  localparam real FAST = 1.0 / 1.01;

  logic clk = 1'b0;
  logic clk20 = 1'b0;
  logic clk40 = 1'b0;
  int   clocked = 20;
  logic rst_n = 1'b1;
  logic pulse20 = 1'b0;
  logic pulse40 = 1'b0;
  logic data20, valid20, locked20, miss20;
  logic data40, valid40, locked40, miss40;

  // only the decoder under test is clocked, which halves the run time
  always #(CLOCK_PS / 2) begin
    clk = ~clk;
    if (clocked == 20) clk20 = clk;
    else clk40 = clk;
  end

  soplar_dec #(.RATE(20)) dut20 (
    .clk(clk20), .rst_n(rst_n), .pulse(pulse20),
    .data(data20), .valid(valid20), .locked(locked20), .miss(miss20)
  );

  soplar_dec #(.RATE(40)) dut40 (
    .clk(clk40), .rst_n(rst_n), .pulse(pulse40),
    .data(data40), .valid(valid40), .locked(locked40), .miss(miss40)
  );

  soplar_dec_ref #(.RATE(20), .CLOCK_PS(CLOCK_PS), .FIRST_RISE_PS(FIRST_RISE_PS)) ref20 ();
  soplar_dec_ref #(.RATE(40), .CLOCK_PS(CLOCK_PS), .FIRST_RISE_PS(FIRST_RISE_PS)) ref40 ();

  // the case being built
  longint pulses[$];
  longint reset_on[$];
  longint reset_off[$];
  longint frame_start[$];
  bit [0:FRAME_BITS-1] frame_payload[$];
  int     frame_check[$];
  int     frame_prefix[$];
  longint case_start;
  longint case_end;

  // what the decoder did
  longint got_ps[$];
  bit     got_bit[$];
  longint miss_ps[$];
  int     mismatches;
  string  first_mismatch;

  // tally
  string  listed[$];
  int     failures = 0;
  int     listed_failing = 0;
  int     cases = 0;
  int     group_cases = 0;
  int     group_failing = 0;
  int     group_listed = 0;

  integer jitter_seed = 160;
  bit [6:0] prbs_state = 7'h7f;

  // x^7 + x^6 + 1, first bit first, as the link benches send it
  function automatic bit [0:FRAME_BITS-1] prbs_payload();
    bit [0:FRAME_BITS-1] bits;
    bit fresh;
    for (int index = 0; index < FRAME_BITS; index++) begin
      fresh = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], fresh};
      bits[index] = fresh;
    end
    return bits;
  endfunction

  function automatic bit [0:FRAME_BITS-1] payload_of(input string kind);
    bit [0:FRAME_BITS-1] bits;
    if (kind == "zeros") bits = '0;
    else if (kind == "ones") bits = '1;
    else if (kind == "alternating") for (int index = 0; index < FRAME_BITS; index++) bits[index] = index % 2;
    else bits = prbs_payload();
    return bits;
  endfunction

  function automatic real speed_of(input string speed);
    if (speed == "slow") return SLOW;
    if (speed == "fast") return FAST;
    return 1.0;
  endfunction

  function automatic longint spread(input longint width);
    int unsigned draw;
    draw = $urandom(jitter_seed);
    return longint'(draw % (2 * width + 1)) - width;
  endfunction

  // a time between clock edges, at or after the given one
  function automatic longint between_edges(input longint at_ps);
    return ((at_ps - FIRST_RISE_PS) / CLOCK_PS + 1) * CLOCK_PS + FIRST_RISE_PS + 1000;
  endfunction

  function automatic string ns(input longint at_ps);
    return $sformatf("%0d.%03d ns", at_ps / 1000, at_ps % 1000);
  endfunction

  task automatic load_listed();
    string path;
    string line;
    string name;
    integer file;
    if (!$value$plusargs("listed=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "listed misses file %s can't be read", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", name) == 1 && name.substr(0, 0) != "#") listed.push_back(name);
    end
    $fclose(file);
  endtask

  function automatic bit is_listed(input string name);
    foreach (listed[index]) if (listed[index] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic start_case();
    longint now;
    pulses.delete();
    reset_on.delete();
    reset_off.delete();
    frame_start.delete();
    frame_payload.delete();
    frame_check.delete();
    frame_prefix.delete();
    now        = $time;
    case_start = between_edges(now + 4 * CLOCK_PS);
    reset_on.push_back(case_start);
    reset_off.push_back(case_start + 4 * CLOCK_PS);
  endtask

  function automatic longint first_frame_at(input longint phase_ps);
    return case_start - 1000 + LEAD_CYCLES * CLOCK_PS + phase_ps;
  endfunction

  task automatic add_pulse(input longint at_ps, input longint echo_lo_ps, input longint echo_hi_ps);
    pulses.push_back(at_ps);
    if (echo_lo_ps > 0) pulses.push_back(at_ps + echo_lo_ps + (echo_hi_ps - echo_lo_ps) / 2
                                         + spread((echo_hi_ps - echo_lo_ps) / 2));
  endtask

  // one frame; skip names the line bit (0 to 39) whose mid-bit pulse is not sent, or -1;
  // returns the time of the frame's end
  task automatic add_frame(input longint start_ps, input real bit_ps, input bit [0:FRAME_BITS-1] payload,
                           input int skip, input longint jitter_ps, input longint echo_lo_ps,
                           input longint echo_hi_ps, input int check, output longint end_ps);
    bit level;
    bit value;
    level = 1'b0;
    for (int index = 0; index < LINE_BITS; index++) begin
      value = (index < 8) ? PREAMBLE[index] : payload[index - 8];
      if (!value != level) begin
        add_pulse(start_ps + longint'(index * bit_ps) + spread(jitter_ps), echo_lo_ps, echo_hi_ps);
      end
      if (index != skip) begin
        add_pulse(start_ps + longint'((index + 0.5) * bit_ps) + spread(jitter_ps), echo_lo_ps, echo_hi_ps);
      end
      level = value;
    end
    end_ps = start_ps + longint'(LINE_BITS * bit_ps);
    if (level) add_pulse(end_ps + spread(jitter_ps), echo_lo_ps, echo_hi_ps);
    frame_start.push_back(start_ps);
    frame_payload.push_back(payload);
    frame_check.push_back(check);
    frame_prefix.push_back(skip < 8 ? 0 : skip - 8);
  endtask

  task automatic ref_load(input int rate);
    if (rate == 20) begin
      ref20.clear();
      foreach (pulses[index]) ref20.add_pulse(pulses[index]);
      foreach (reset_on[index]) ref20.add_reset(reset_on[index], reset_off[index]);
      ref20.predict();
    end else begin
      ref40.clear();
      foreach (pulses[index]) ref40.add_pulse(pulses[index]);
      foreach (reset_on[index]) ref40.add_reset(reset_on[index], reset_off[index]);
      ref40.predict();
    end
  endtask

  task automatic drive_pulses(input int rate);
    foreach (pulses[index]) begin
      #(pulses[index] - $time);
      if (rate == 20) pulse20 = 1'b1; else pulse40 = 1'b1;
      #(PULSE_PS);
      if (rate == 20) pulse20 = 1'b0; else pulse40 = 1'b0;
    end
  endtask

  task automatic drive_resets();
    foreach (reset_on[index]) begin
      #(reset_on[index] - $time);
      rst_n = 1'b0;
      #(reset_off[index] - reset_on[index]);
      rst_n = 1'b1;
    end
  endtask

  task automatic watch(input int rate);
    logic [3:0] seen;
    logic [3:0] wanted;
    longint next_change;
    next_change = 0;
    wanted      = '0;
    while ($time < case_end) begin
      @(negedge clk);
      if ($time > case_start) begin
        if ($time >= next_change) begin
          if (rate == 20) begin
            ref20.expect_at($time);
            wanted      = {ref20.exp_data, ref20.exp_valid, ref20.exp_locked, ref20.exp_miss};
            next_change = ref20.next_change_ps($time);
          end else begin
            ref40.expect_at($time);
            wanted      = {ref40.exp_data, ref40.exp_valid, ref40.exp_locked, ref40.exp_miss};
            next_change = ref40.next_change_ps($time);
          end
        end
        seen = (rate == 20) ? {data20, valid20, locked20, miss20} : {data40, valid40, locked40, miss40};
        if (seen !== wanted) begin
          if (mismatches == 0) begin
            first_mismatch = $sformatf("data valid locked miss %b %b %b %b, model %b %b %b %b at %s",
                                       seen[3], seen[2], seen[1], seen[0],
                                       wanted[3], wanted[2], wanted[1], wanted[0], ns($time));
          end
          mismatches++;
        end
        if (seen[2] === 1'b1) begin
          got_ps.push_back($time);
          got_bit.push_back(seen[3] === 1'b1);
        end
        if (seen[0] === 1'b1) miss_ps.push_back($time);
      end
    end
  endtask

  // why a frame's decoded bits fail its check, or an empty string
  function automatic string frame_fault(input int frame);
    longint from_ps;
    longint to_ps;
    longint first_miss;
    int count;
    int wanted;
    string fault;
    bit [0:FRAME_BITS-1] sent;
    sent       = frame_payload[frame];
    from_ps    = frame_start[frame];
    to_ps      = (frame + 1 < frame_start.size()) ? frame_start[frame + 1] : case_end;
    first_miss = to_ps;
    foreach (miss_ps[index]) begin
      if (miss_ps[index] >= from_ps && miss_ps[index] < first_miss) first_miss = miss_ps[index];
    end
    if (frame_check[frame] == ANYTHING) return "";
    if (frame_check[frame] == CLEAN && first_miss < to_ps) return $sformatf("miss at %s", ns(first_miss));
    if (frame_check[frame] == PREFIX && first_miss == to_ps) return "no miss";
    wanted = (frame_check[frame] == CLEAN) ? FRAME_BITS : frame_prefix[frame];
    count  = 0;
    fault  = "";
    foreach (got_ps[index]) begin
      if (got_ps[index] >= from_ps && got_ps[index] < first_miss) begin
        if (count < wanted && got_bit[index] != sent[count] && fault == "") begin
          fault = $sformatf("bit %0d wrong", count);
        end
        count++;
      end
    end
    if (count != wanted && frame_check[frame] == PREFIX) begin
      return $sformatf("%0d of %0d bits decoded before the miss", count, wanted);
    end
    if (count != wanted) return $sformatf("%0d of %0d bits decoded", count, wanted);
    return fault;
  endfunction

  task automatic finish_case(input string name, input int rate);
    string fault;
    for (int index = 1; index < pulses.size(); index++) begin
      if (pulses[index] < pulses[index - 1] + PULSE_PS + 1000) begin
        $fatal(1, "%s: pulses at %s and %s overlap", name, ns(pulses[index - 1]), ns(pulses[index]));
      end
    end
    case_end = pulses[pulses.size() - 1] + TAIL_PS;
    ref_load(rate);
    got_ps.delete();
    got_bit.delete();
    miss_ps.delete();
    mismatches = 0;
    fork
      drive_pulses(rate);
      drive_resets();
      watch(rate);
    join
    fault = "";
    if (mismatches > 0) fault = $sformatf("%0d cycles differ from the model, first %s", mismatches, first_mismatch);
    for (int frame = 0; frame < frame_start.size() && fault == ""; frame++) begin
      fault = frame_fault(frame);
      if (fault != "") fault = $sformatf("frame %0d: %s", frame + 1, fault);
    end
    cases++;
    group_cases++;
    if (is_listed(name)) begin
      if (fault != "") begin
        listed_failing++;
        group_listed++;
        $display("listed miss: %s (%s)", name, fault);
      end else begin
        $display("listed case passes: %s", name);
      end
    end else if (fault != "") begin
      failures++;
      group_failing++;
      $display("FAIL %s: %s", name, fault);
    end
  endtask

  // a frame, or a faulty frame and a clean one after it
  task automatic frame_case(input string name, input int rate, input string kind, input string speed,
                            input longint phase_ps, input longint jitter_ps, input int skip,
                            input longint echo_lo_ps, input longint echo_hi_ps,
                            input int reset_bit, input longint reset_cycles);
    real bit_ps;
    longint end_ps;
    longint on_ps;
    int check;
    bit_ps = 1.0e6 / rate * speed_of(speed);
    start_case();
    check = (skip >= 0) ? PREFIX : (reset_bit >= 0) ? ANYTHING : CLEAN;
    add_frame(first_frame_at(phase_ps), bit_ps, payload_of(kind), skip, jitter_ps, echo_lo_ps, echo_hi_ps,
              check, end_ps);
    if (reset_bit >= 0) begin
      on_ps = between_edges(first_frame_at(phase_ps) + longint'((reset_bit + 0.3) * bit_ps));
      reset_on.push_back(on_ps);
      reset_off.push_back(on_ps + reset_cycles * CLOCK_PS);
    end
    if (check != CLEAN) begin
      add_frame(end_ps + longint'(GAP_BITS * bit_ps), bit_ps, payload_of("prbs"), -1, jitter_ps,
                echo_lo_ps, echo_hi_ps, CLEAN, end_ps);
    end
    finish_case(name, rate);
  endtask

  task automatic group_done(input string group);
    $display("%s: %0d cases, %0d failing, %0d listed misses", group, group_cases, group_failing, group_listed);
    group_cases   = 0;
    group_failing = 0;
    group_listed  = 0;
  endtask

  string  kinds[4]  = '{"prbs", "zeros", "ones", "alternating"};
  string  speeds[3] = '{"nominal", "slow", "fast"};
  int     skips[6]  = '{5, 7, 8, 9, 20, 39};
  int     rates[2]  = '{20, 40};
  // 18.75 ns is six units exactly
  longint echoes[7] = '{12_000, 14_000, 16_000, 18_000, 18_750, 19_000, 20_000};

  initial begin
    string prefix;
    longint phase_ps;
    load_listed();
    #(10 * CLOCK_PS);
    foreach (rates[r]) begin
      prefix  = $sformatf("r%0d", rates[r]);
      clocked = rates[r];

      // start phase swept over the clock period: a nominal frame holds one phase against the
      // clock, so PRBS7 frames are swept in 50 ps steps; slow and fast frames drift 0.5 ns a
      // bit (20 ns over a frame) and other payloads repeat few patterns, so they take fewer
      foreach (kinds[k]) foreach (speeds[s]) begin
        for (phase_ps = 0; phase_ps < CLOCK_PS; phase_ps += (k > 0) ? 500 : (s == 0) ? 50 : 250) begin
          frame_case($sformatf("%s_clean_%s_%s_p%0d", prefix, kinds[k], speeds[s], phase_ps), rates[r],
                     kinds[k], speeds[s], phase_ps, 0, -1, 0, 0, -1, 0);
        end
      end
      group_done({prefix, " start phase sweep"});

      // jittered arrivals at random start phases
      foreach (kinds[k]) foreach (speeds[s]) begin
        for (int draw = 0; draw < 5; draw++) begin
          phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
          frame_case($sformatf("%s_jitter_%s_%s_%0d", prefix, kinds[k], speeds[s], draw), rates[r],
                     kinds[k], speeds[s], phase_ps, JITTER_PS, -1, 0, 0, -1, 0);
        end
      end
      group_done({prefix, " jitter"});

      // a lost mid-bit pulse after lock: in the preamble, at the first data bits, inside and last
      foreach (kinds[k]) foreach (speeds[s]) foreach (skips[b]) begin
        phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
        frame_case($sformatf("%s_missing_%s_%s_bit%0d", prefix, kinds[k], speeds[s], skips[b]), rates[r],
                   kinds[k], speeds[s], phase_ps, 0, skips[b], 0, 0, -1, 0);
      end
      group_done({prefix, " missing mid-bit pulse"});

      // the source reflection, 12 to 20 ns after every pulse; at 40 Mb/s it falls inside the
      // windows and can't be told apart, so only 20 Mb/s is checked
      if (rates[r] == 20) begin
        foreach (echoes[e]) foreach (speeds[s]) begin
          for (phase_ps = 0; phase_ps < CLOCK_PS; phase_ps += (s == 0) ? 500 : 1000) begin
            frame_case($sformatf("%s_echo%0dps_prbs_%s_p%0d", prefix, echoes[e], speeds[s], phase_ps), rates[r],
                       "prbs", speeds[s], phase_ps, 0, -1, echoes[e], echoes[e], -1, 0);
          end
        end
        foreach (kinds[k]) foreach (speeds[s]) begin
          for (int draw = 0; draw < 5; draw++) begin
            phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
            frame_case($sformatf("%s_echo_jitter_%s_%s_%0d", prefix, kinds[k], speeds[s], draw), rates[r],
                       kinds[k], speeds[s], phase_ps, JITTER_PS, -1, 12_000, 20_000, -1, 0);
          end
        end
        group_done({prefix, " reflection"});
      end

      // reset in mid-frame with pulses going on, short and long, then a frame that must decode
      foreach (speeds[s]) foreach (skips[b]) begin
        for (int hold = 0; hold < 2; hold++) begin
          frame_case($sformatf("%s_reset_prbs_%s_bit%0d_%0dcycles", prefix, speeds[s], skips[b] - 2,
                               hold ? 40 : 2),
                     rates[r], "prbs", speeds[s], 1700, JITTER_PS, -1, 0, 0, skips[b] - 2, hold ? 40 : 2);
        end
      end
      group_done({prefix, " reset in mid-frame"});
    end
    $display("cases run: %0d, listed misses failing: %0d", cases, listed_failing);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
