`timescale 1ps / 1ps

// The transmitter's Manchester line idles low and a one rises at mid-bit; each transition
// gives one 3 ns pulse. Every frame of a case is judged against the frame-level reference in
// tb/soplar_dec_ref.sv. Cases named in the file given by +listed=FILE are run and reported as
// listed misses, and are not counted in failures.

module soplar_dec_tb;

  import soplar_dec_ref::*;

  localparam longint CLOCK_PS      = 6250;
  localparam longint UNIT_PS       = CLOCK_PS / 2;
  localparam longint FIRST_RISE_PS = CLOCK_PS / 2;
  localparam longint PULSE_PS      = 3000;
  localparam longint JITTER_PS     = 500;

  // from a pulse's rising edge to the rising clock edge that raises valid: it is seen at the
  // first clock edge of either sense after it, and the outputs follow two cycles after the
  // first rising edge at or after that one
  localparam longint LATENCY_MIN_PS = 2 * CLOCK_PS;
  localparam longint LATENCY_MAX_PS = 3 * CLOCK_PS;

  // frames start after the case's reset and this many cycles; a case ends this long after its
  // last pulse
  localparam longint LEAD_CYCLES = 16;
  localparam longint TAIL_PS     = 150_000;

  localparam real SLOW = 1.01;
  localparam real FAST = 1.0 / 1.01;

  logic clk = 1'b0;
  logic [3:0] clocks = '0;
  int   under_test = 0;
  logic rst_n = 1'b1;
  logic [3:0] pulse = '0;

  // decoders by mode: 0 RATE 20, 1 RATE 20 with CRC, 2 RATE 40, 3 RATE 40 with CRC
  logic [3:0] data, valid, locked, miss, frame_done, frame_good;

  // only the decoder under test is clocked, which cuts the run time
  always #(CLOCK_PS / 2) begin
    clk = ~clk;
    clocks[under_test] = clk;
  end

  for (genvar mode = 0; mode < 4; mode++) begin : g_dut
    soplar_dec #(.RATE(mode < 2 ? 20 : 40), .CRC(mode % 2)) dut (
      .clk(clocks[mode]), .rst_n(rst_n), .pulse(pulse[mode]),
      .data(data[mode]), .valid(valid[mode]), .locked(locked[mode]), .miss(miss[mode]),
      .frame_done(frame_done[mode]), .frame_good(frame_good[mode])
    );
  end

  // the case being built
  longint pulses[$];
  longint widths[$];
  longint reset_on[$];
  longint reset_off[$];
  longint frame_start[$];
  payload_t frame_payload[$];
  int     frame_verdict[$];
  int     frame_skip[$];
  longint frame_last_mid[$];
  longint decider[$];
  longint case_start;
  longint case_end;
  bit     case_crc;
  bit     case_echoes;

  // what the decoder did
  longint got_ps[$];
  bit     got_bit[$];
  bit     got_locked[$];
  longint miss_ps[$];
  longint done_ps[$];
  bit     done_good[$];

  // tally
  string  listed[$];
  int     failures = 0;
  int     listed_failing = 0;
  int     outside_failing = 0;
  int     good_wrong = 0;
  int     cases = 0;
  int     frames_judged = 0;
  int     group_cases = 0;
  int     group_failing = 0;
  int     group_listed = 0;
  longint latency_least = 0;
  longint latency_most = 0;

  integer jitter_seed = 160;
  bit [6:0] prbs_state = 7'h7f;

  // x^7 + x^6 + 1, first bit first, as the link benches send it
  function automatic payload_t prbs_payload();
    payload_t bits;
    bit fresh;
    for (int index = 0; index < DATA_BITS; index++) begin
      fresh = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], fresh};
      bits[index] = fresh;
    end
    return bits;
  endfunction

  function automatic payload_t payload_of(input string kind);
    payload_t bits;
    if (kind == "zeros") bits = '0;
    else if (kind == "ones") bits = '1;
    else if (kind == "alternating") for (int index = 0; index < DATA_BITS; index++) bits[index] = index % 2;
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

  // a listed name ending in * stands for every case that starts with the rest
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
    string entry;
    string stem;
    foreach (listed[index]) begin
      entry = listed[index];
      if (entry == name) return 1'b1;
      if (entry.substr(entry.len() - 1, entry.len() - 1) == "*") begin
        stem = entry.substr(0, entry.len() - 2);
        if (name.len() >= stem.len() && name.substr(0, stem.len() - 1) == stem) return 1'b1;
      end
    end
    return 1'b0;
  endfunction

  task automatic start_case(input bit crc);
    pulses.delete();
    widths.delete();
    reset_on.delete();
    reset_off.delete();
    frame_start.delete();
    frame_payload.delete();
    frame_verdict.delete();
    frame_skip.delete();
    frame_last_mid.delete();
    decider.delete();
    case_crc   = crc;
    case_start = between_edges($time + 4 * CLOCK_PS);
    reset_on.push_back(case_start);
    reset_off.push_back(case_start + 4 * CLOCK_PS);
  endtask

  function automatic longint first_frame_at(input longint phase_ps);
    return case_start - 1000 + LEAD_CYCLES * CLOCK_PS + phase_ps;
  endfunction

  // a pulse and its reflection; a reflection that would overlap the pulse widens it
  task automatic add_pulse(input longint at_ps, input longint echo_lo_ps, input longint echo_hi_ps);
    longint lag;
    lag = echo_lo_ps + (echo_hi_ps - echo_lo_ps) / 2 + spread((echo_hi_ps - echo_lo_ps) / 2);
    pulses.push_back(at_ps);
    if (echo_hi_ps <= 0) begin
      widths.push_back(PULSE_PS);
    end else if (lag < PULSE_PS + 1000) begin
      widths.push_back(PULSE_PS + lag);
    end else begin
      widths.push_back(PULSE_PS);
      pulses.push_back(at_ps + lag);
      widths.push_back(PULSE_PS);
    end
  endtask

  // one frame; skip names the line bit whose mid-bit pulse is not sent, or -1; returns the
  // time of the frame's end
  task automatic add_frame(input longint start_ps, input real bit_ps, input payload_t payload,
                           input int skip, input longint jitter_ps, input longint echo_lo_ps,
                           input longint echo_hi_ps, input verdict_t kind, output longint end_ps);
    bit level;
    bit value;
    longint mid;
    level = 1'b0;
    for (int index = 0; index < line_bits(case_crc); index++) begin
      value = line_bit(payload, case_crc, index);
      if (!value != level) begin
        add_pulse(start_ps + longint'(index * bit_ps) + spread(jitter_ps), echo_lo_ps, echo_hi_ps);
      end
      mid = start_ps + longint'((index + 0.5) * bit_ps) + spread(jitter_ps);
      if (index != skip) add_pulse(mid, echo_lo_ps, echo_hi_ps);
      if (index >= PREAMBLE_BITS && index < PREAMBLE_BITS + DATA_BITS) decider.push_back(mid);
      level = value;
    end
    end_ps = start_ps + longint'(line_bits(case_crc) * bit_ps);
    if (level) add_pulse(end_ps + spread(jitter_ps), echo_lo_ps, echo_hi_ps);
    frame_start.push_back(start_ps);
    frame_payload.push_back(payload);
    frame_verdict.push_back(kind);
    frame_skip.push_back(skip);
    frame_last_mid.push_back(mid);
  endtask

  task automatic add_false(input longint at_ps);
    int index;
    index = 0;
    while (index < pulses.size() && pulses[index] < at_ps) index++;
    pulses.insert(index, at_ps);
    widths.insert(index, PULSE_PS);
  endtask

  task automatic drive_pulses(input int mode);
    foreach (pulses[index]) begin
      #(pulses[index] - $time);
      pulse[mode] = 1'b1;
      #(widths[index]);
      pulse[mode] = 1'b0;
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

  // outputs change on rising clock edges and are read half a cycle later; times are kept as
  // the rising edge's
  task automatic watch(input int mode);
    longint edge_ps;
    while ($time < case_end) begin
      @(negedge clk);
      edge_ps = $time - UNIT_PS;
      if ($time > case_start) begin
        if (valid[mode] !== 1'b0) begin
          got_ps.push_back(edge_ps);
          got_bit.push_back(data[mode] === 1'b1);
          got_locked.push_back(locked[mode] === 1'b1);
        end
        if (miss[mode] !== 1'b0) miss_ps.push_back(edge_ps);
        if (frame_done[mode] !== 1'b0) begin
          done_ps.push_back(edge_ps);
          done_good.push_back(frame_good[mode] === 1'b1);
        end else if (frame_good[mode] !== 1'b0) begin
          done_ps.push_back(edge_ps);
          done_good.push_back(1'b1);
        end
      end
    end
  endtask

  // a frame's span: nothing of it can reach the outputs before its preamble has passed, and its
  // last outputs lag its last pulse by the latency
  function automatic longint span_start(input int frame);
    return frame_start[frame] + LATENCY_MAX_PS + UNIT_PS;
  endfunction

  function automatic longint span_end(input int frame);
    return (frame + 1 < frame_start.size()) ? span_start(frame + 1) : case_end;
  endfunction

  // a good frame end must carry the data of the frame whose span it falls in
  function automatic string good_but_wrong(input int frame);
    longint from_ps;
    longint to_ps;
    int taken;
    payload_t got;
    from_ps = span_start(frame);
    to_ps   = span_end(frame);
    foreach (done_ps[index]) begin
      if (done_ps[index] >= from_ps && done_ps[index] < to_ps && done_good[index]) begin
        taken = 0;
        got   = '0;
        for (int bit_index = got_ps.size() - 1; bit_index >= 0 && taken < DATA_BITS; bit_index--) begin
          if (got_ps[bit_index] <= done_ps[index]) begin
            got[DATA_BITS - 1 - taken] = got_bit[bit_index];
            taken++;
          end
        end
        if (taken < DATA_BITS || got != frame_payload[frame]) return $sformatf("ended good at %s with data not sent", ns(done_ps[index]));
      end
    end
    return "";
  endfunction

  // why a frame's outputs differ from the reference, or an empty string
  function automatic string frame_fault(input int frame);
    longint from_ps;
    longint to_ps;
    longint first_miss;
    longint latency;
    longint least;
    longint most;
    int count;
    int wanted;
    int ends;
    int good_ends;
    int bit_base;
    string fault;
    payload_t sent;
    verdict_t kind;
    sent    = frame_payload[frame];
    kind    = verdict_t'(frame_verdict[frame]);
    from_ps = span_start(frame);
    to_ps   = span_end(frame);
    first_miss = to_ps;
    foreach (miss_ps[index]) begin
      if (miss_ps[index] >= from_ps && miss_ps[index] < first_miss) first_miss = miss_ps[index];
    end
    ends      = 0;
    good_ends = 0;
    foreach (done_ps[index]) begin
      if (done_ps[index] >= from_ps && done_ps[index] < to_ps) begin
        ends++;
        if (done_good[index]) good_ends++;
      end
    end

    if (kind == UNJUDGED) return "";
    if ((kind == WHOLE || kind == OUTSIDE) && first_miss < to_ps) return $sformatf("miss at %s", ns(first_miss));
    if (kind == CUT && first_miss == to_ps) return "no miss";
    if (kind == CUT && good_ends > 0) return "ended good";
    if (kind == CUT && ends < (cut_ends(frame_skip[frame]) ? 1 : 0)) return "no frame end";
    if (kind != CUT && (ends != 1 || good_ends != 1)) return $sformatf("%0d frame ends, %0d good", ends, good_ends);

    wanted   = (kind == CUT) ? prefix_bits(frame_skip[frame]) : DATA_BITS;
    bit_base = frame * DATA_BITS;
    count    = 0;
    fault    = "";
    least    = 0;
    most     = 0;
    foreach (got_ps[index]) begin
      if (got_ps[index] >= from_ps && got_ps[index] < first_miss) begin
        if (count < wanted && fault == "") begin
          latency = got_ps[index] - decider[bit_base + count];
          if (got_bit[index] != sent[count]) fault = $sformatf("bit %0d wrong", count);
          else if (!got_locked[index]) fault = $sformatf("locked low at bit %0d", count);
          else if (latency < LATENCY_MIN_PS || latency > LATENCY_MAX_PS) begin
            fault = $sformatf("bit %0d valid %s after its pulse", count, ns(latency));
          end
          if (least == 0 || latency < least) least = latency;
          if (latency > most) most = latency;
        end
        count++;
      end
    end
    if (count != wanted && kind == CUT) return $sformatf("%0d of %0d bits decoded before the miss", count, wanted);
    if (count != wanted) return $sformatf("%0d of %0d bits decoded", count, wanted);
    if (fault == "" && kind == WHOLE) begin
      if (latency_least == 0 || least < latency_least) latency_least = least;
      if (most > latency_most) latency_most = most;
    end
    return fault;
  endfunction

  task automatic finish_case(input string name, input int mode);
    string fault;
    string found;
    string wrong;
    bit outside;
    // a reflection that runs into the next pulse makes one long pulse of the two, as it does at
    // the receiver's output
    for (int index = 1; index < pulses.size(); index++) begin
      if (pulses[index] < pulses[index - 1] + widths[index - 1] + 1000) begin
        if (!case_echoes) $fatal(1, "%s: pulses at %s and %s overlap", name, ns(pulses[index - 1]), ns(pulses[index]));
        if (pulses[index] + widths[index] > pulses[index - 1] + widths[index - 1]) begin
          widths[index - 1] = pulses[index] + widths[index] - pulses[index - 1];
        end
        pulses.delete(index);
        widths.delete(index);
        index--;
      end
    end
    case_end = pulses[pulses.size() - 1] + TAIL_PS;
    got_ps.delete();
    got_bit.delete();
    got_locked.delete();
    miss_ps.delete();
    done_ps.delete();
    done_good.delete();
    under_test = mode;
    fork
      drive_pulses(mode);
      drive_resets();
      watch(mode);
    join

    // every frame is judged
    fault   = "";
    outside = 1'b0;
    for (int frame = 0; frame < frame_start.size(); frame++) begin
      frames_judged++;
      if (case_crc) begin
        wrong = good_but_wrong(frame);
        if (wrong != "") begin
          good_wrong++;
          fault = {fault, $sformatf("%sframe %0d: %s", fault == "" ? "" : "; ", frame + 1, wrong)};
        end
      end
      found = frame_fault(frame);
      if (found != "" && frame_verdict[frame] == int'(OUTSIDE)) begin
        outside = 1'b1;
        $display("outside the framing rule: %s (frame %0d: %s)", name, frame + 1, found);
      end else if (found != "") begin
        fault = {fault, $sformatf("%sframe %0d: %s", fault == "" ? "" : "; ", frame + 1, found)};
      end
    end
    cases++;
    group_cases++;
    if (outside) outside_failing++;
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

  function automatic real bit_ps_of(input int mode, input string speed);
    return 1.0e6 / (mode < 2 ? 20 : 40) * speed_of(speed);
  endfunction

  // a frame alone, or a damaged frame and two whole ones behind it at the gap given
  task automatic frame_case(input string name, input int mode, input string kind, input string speed,
                            input longint phase_ps, input longint jitter_ps, input int skip,
                            input longint echo_lo_ps, input longint echo_hi_ps,
                            input int reset_bit, input longint reset_cycles,
                            input real false_bit, input int gap_bits);
    real bit_ps;
    longint end_ps;
    longint on_ps;
    bit damaged;
    bit_ps = bit_ps_of(mode, speed);
    start_case(mode % 2);
    case_echoes = echo_hi_ps > 0;
    damaged = skip >= 0 || reset_bit >= 0 || false_bit >= 0;
    add_frame(first_frame_at(phase_ps), bit_ps, payload_of(kind), skip, jitter_ps, echo_lo_ps, echo_hi_ps,
              verdict(skip, reset_bit >= 0 || false_bit >= 0, gap_bits, 1'b0), end_ps);
    if (reset_bit >= 0) begin
      on_ps = between_edges(first_frame_at(phase_ps) + longint'((reset_bit + 0.3) * bit_ps));
      reset_on.push_back(on_ps);
      reset_off.push_back(on_ps + reset_cycles * CLOCK_PS);
    end
    if (false_bit >= 0) add_false(first_frame_at(phase_ps) + longint'(false_bit * bit_ps));
    // the encoder also keeps the gap after a reset
    if (reset_bit >= 0 && reset_off[1] > end_ps) end_ps = reset_off[1];
    if (damaged) begin
      for (int later = 0; later < 2; later++) begin
        add_frame(end_ps + longint'(gap_bits * bit_ps), bit_ps, payload_of("prbs"), -1, jitter_ps,
                  echo_lo_ps, echo_hi_ps, verdict(-1, 1'b0, gap_bits, 1'b1), end_ps);
      end
    end
    finish_case(name, mode);
  endtask

  task automatic group_done(input string group);
    $display("%s: %0d cases, %0d failing, %0d listed misses", group, group_cases, group_failing, group_listed);
    group_cases   = 0;
    group_failing = 0;
    group_listed  = 0;
  endtask

  string  kinds[4]  = '{"prbs", "zeros", "ones", "alternating"};
  string  speeds[3] = '{"nominal", "slow", "fast"};
  int     skips[8]  = '{5, 7, 8, 9, 20, 39, 45, 55};
  string  prefixes[4] = '{"r20", "r20crc", "r40", "r40crc"};
  // a false pulse a quarter bit after a boundary, at mid-bit of a repeated bit, and between
  real    false_bits[6] = '{3.25, 8.75, 12.7, 20.25, 30.8, 39.75};
  // lags behind the pulse at the decoder's input: the line's round trip to the source end and
  // back plus the receiver's spread, up to 16 ns, and the receivers' worst seen up to 20 ns;
  // 18.75 ns is six units exactly
  // at 40 Mb/s a reflection later than this would overlap the next half-bit pulse
  localparam longint ECHO_MOST_40_PS = 8_000;
  longint echoes[13] = '{0, 2_000, 4_000, 6_000, 8_000, 10_000, 12_000, 14_000, 16_000,
                         18_000, 18_750, 19_000, 20_000};

  // jittered frames of every payload and speed, each pulse with a reflection drawn from a range
  task automatic echo_draws(input string prefix, input int mode, input string label,
                            input longint echo_lo_ps, input longint echo_hi_ps);
    longint phase_ps;
    foreach (kinds[k]) foreach (speeds[s]) begin
      for (int draw = 0; draw < 5; draw++) begin
        phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
        frame_case($sformatf("%s_echo_%s_%s_%s_%0d", prefix, label, kinds[k], speeds[s], draw), mode,
                   kinds[k], speeds[s], phase_ps, JITTER_PS, -1, echo_lo_ps, echo_hi_ps, -1, 0, -1, 2);
      end
    end
  endtask

  initial begin
    string prefix;
    longint phase_ps;
    int line;
    load_listed();
    #(10 * CLOCK_PS);
    for (int mode = 0; mode < 4; mode++) begin
      prefix = prefixes[mode];
      line   = (mode % 2) ? 56 : 40;

      // start phase swept over the clock period: a nominal frame holds one phase against the
      // clock, so PRBS7 frames are swept in 50 ps steps; slow and fast frames drift 0.5 ns a
      // bit and other payloads repeat few patterns, so they take fewer
      foreach (kinds[k]) foreach (speeds[s]) begin
        for (phase_ps = 0; phase_ps < CLOCK_PS; phase_ps += (k > 0) ? 500 : (s == 0) ? 50 : 250) begin
          frame_case($sformatf("%s_clean_%s_%s_p%0d", prefix, kinds[k], speeds[s], phase_ps), mode,
                     kinds[k], speeds[s], phase_ps, 0, -1, 0, 0, -1, 0, -1, 2);
        end
      end
      group_done({prefix, " start phase sweep"});

      // jittered arrivals at random start phases
      foreach (kinds[k]) foreach (speeds[s]) begin
        for (int draw = 0; draw < 8; draw++) begin
          phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
          frame_case($sformatf("%s_jitter_%s_%s_%0d", prefix, kinds[k], speeds[s], draw), mode,
                     kinds[k], speeds[s], phase_ps, JITTER_PS, -1, 0, 0, -1, 0, -1, 2);
        end
      end
      group_done({prefix, " jitter"});

      // a lost mid-bit pulse after lock, two whole frames behind it at the rule's gap
      foreach (kinds[k]) foreach (speeds[s]) foreach (skips[b]) begin
        if (skips[b] < line) begin
          phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
          frame_case($sformatf("%s_missing_%s_%s_bit%0d", prefix, kinds[k], speeds[s], skips[b]), mode,
                     kinds[k], speeds[s], phase_ps, 0, skips[b], 0, 0, -1, 0, -1, 2);
        end
      end
      group_done({prefix, " missing mid-bit pulse"});

      // the same back to back, outside the framing rule
      foreach (speeds[s]) foreach (skips[b]) begin
        if (skips[b] < line) begin
          phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
          frame_case($sformatf("%s_backtoback_prbs_%s_bit%0d", prefix, speeds[s], skips[b]), mode,
                     "prbs", speeds[s], phase_ps, 0, skips[b], 0, 0, -1, 0, -1, 0);
        end
      end
      group_done({prefix, " lost pulse with frames back to back"});

      // a false pulse, two whole frames behind it at the rule's gap
      foreach (speeds[s]) foreach (false_bits[f]) begin
        for (int draw = 0; draw < 2; draw++) begin
          phase_ps = spread(CLOCK_PS / 2) + CLOCK_PS / 2;
          frame_case($sformatf("%s_false_prbs_%s_at%0d_%0d", prefix, speeds[s], int'(false_bits[f] * 100), draw),
                     mode, "prbs", speeds[s], phase_ps, 0, -1, 0, 0, -1, 0, false_bits[f], 2);
        end
      end
      group_done({prefix, " false pulse"});

      // a reflection behind every pulse
      foreach (echoes[e]) foreach (speeds[s]) if (mode < 2 || echoes[e] <= ECHO_MOST_40_PS) begin
        for (phase_ps = 0; phase_ps < CLOCK_PS; phase_ps += (s == 0) ? 500 : 1000) begin
          frame_case($sformatf("%s_echo%0dps_prbs_%s_p%0d", prefix, echoes[e], speeds[s], phase_ps), mode,
                     "prbs", speeds[s], phase_ps, 0, -1, echoes[e], echoes[e], -1, 0, -1, 2);
        end
      end
      echo_draws(prefix, mode, "spread", 0, (mode < 2) ? 16_000 : 6_000);
      if (mode < 2) echo_draws(prefix, mode, "jitter", 12_000, 20_000);
      group_done({prefix, " reflection"});

      // reset in mid-frame with pulses going on, short and long, two whole frames behind it
      foreach (speeds[s]) foreach (skips[b]) begin
        if (skips[b] < line) begin
          for (int hold = 0; hold < 2; hold++) begin
            frame_case($sformatf("%s_reset_prbs_%s_bit%0d_%0dcycles", prefix, speeds[s], skips[b] - 2,
                                 hold ? 40 : 2),
                       mode, "prbs", speeds[s], 1700, JITTER_PS, -1, 0, 0, skips[b] - 2, hold ? 40 : 2, -1, 2);
          end
        end
      end
      group_done({prefix, " reset in mid-frame"});
    end
    $display("cases run: %0d, frames judged: %0d, listed misses failing: %0d", cases, frames_judged, listed_failing);
    $display("cases failing outside the framing rule: %0d", outside_failing);
    $display("valid after its pulse: %s to %s", ns(latency_least), ns(latency_most));
    $display("good_wrong_frames = %0d", good_wrong);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
