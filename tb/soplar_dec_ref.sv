`timescale 1ps / 1ps

// Reference model of the Manchester decoder, written from its described behaviour rather than
// from the RTL. It takes the whole list of pulse arrival times and reset spans of a case,
// walks them in time order and schedules the output changes that the decoder must make; a
// bench then reads the expected outputs at any time with expect_at, in rising order of time.
//
// Behaviour modelled:
// - A pulse is seen at the first clock edge of either sense strictly after its rising edge, so
//   the interval between two pulses is the difference of their edge numbers, in half clock
//   periods (units of 3.125 ns at 160 MHz).
// - The decision on a pulse appears on the outputs two clock cycles after the first rising edge
//   at or after the edge that saw it (the synchroniser and the output register). A loss is
//   found at the first rising edge at or after the last unit of the bit window, and appears
//   two cycles later in the same way.
// - The half-bit window is the nominal half bit in units plus or minus one, the bit window the
//   nominal bit plus or minus one: 7..9 and 15..17 at 20 Mb/s, 3..5 and 7..9 at 40 Mb/s.
// - A pulse inside either window after the last accepted pulse is accepted; any other pulse is
//   ignored. A hunting decoder also accepts a pulse after a silence longer than the bit window.
// - While hunting, three bit intervals in a row lock the bit phase on a mid-bit pulse. The two
//   half-bit intervals of the preamble's final 11 then mark the start of the data.
// - After a mid-bit pulse, a bit interval means the bit changed and two half-bit intervals mean
//   it repeated. The first data bit is compared with the last preamble bit, a one.
// - A locked decoder with no mid-bit pulse inside the bit window after the last one raises miss
//   for one cycle, drops locked and hunts again, still timing from the last accepted pulse. A
//   pulse in the very cycle in which the loss is found is still judged by the locked windows:
//   it becomes the last accepted pulse if it fits, and counts for nothing else.
// - valid rises for one cycle with each data bit, and data holds the last bit. locked rises with
//   the lock and stays through the valid cycle of the 32nd bit, after which the decoder hunts.
// - rst_n low clears every output and the decoder's whole state; pulses that rise while it is
//   low are lost, and so is any decision that had not reached the outputs.

module soplar_dec_ref #(
  parameter int     RATE          = 20,
  parameter longint CLOCK_PS      = 6250,
  // time of one rising clock edge; the model counts edges from it
  parameter longint FIRST_RISE_PS = 3125
) ();

  localparam longint UNIT_PS    = CLOCK_PS / 2;
  localparam longint HALF_UNITS = 1_000_000 / (2 * RATE) / UNIT_PS;
  localparam longint HALF_LO    = HALF_UNITS - 1;
  localparam longint HALF_HI    = HALF_UNITS + 1;
  localparam longint FULL_LO    = 2 * HALF_UNITS - 1;
  localparam longint FULL_HI    = 2 * HALF_UNITS + 1;
  localparam int     FRAME_BITS = 32;
  localparam int     LOCK_RUN   = 3;
  localparam longint OUTPUT_LAG = 4;

  localparam int VALID    = 0;
  localparam int MISS     = 1;
  localparam int LOCK_ON  = 2;
  localparam int LOCK_OFF = 3;
  localparam int RESET_ON = 4;

  typedef enum {HUNT, PREAMBLE, PAYLOAD} mode_t;

  // the case
  longint pulse_ps[$];
  longint reset_on_ps[$];
  longint reset_off_ps[$];

  // scheduled output changes, kept in rising order of time
  longint event_ps[$];
  int     event_kind[$];
  int     event_value[$];

  // decoder state
  mode_t  mode;
  bit     heard;
  longint last_accept;
  longint last_mid;
  int     run;
  bit     after_boundary;
  bit     level;
  int     bits;

  // expected outputs, read by the bench
  bit     exp_valid;
  bit     exp_data;
  bit     exp_locked;
  bit     exp_miss;
  int     walked;
  longint valid_until;
  longint miss_until;

  task automatic clear();
    pulse_ps.delete();
    reset_on_ps.delete();
    reset_off_ps.delete();
    event_ps.delete();
    event_kind.delete();
    event_value.delete();
    forget();
  endtask

  task automatic add_pulse(input longint rise_ps);
    pulse_ps.push_back(rise_ps);
  endtask

  task automatic add_reset(input longint on_ps, input longint off_ps);
    reset_on_ps.push_back(on_ps);
    reset_off_ps.push_back(off_ps);
  endtask

  task automatic forget();
    mode           = HUNT;
    heard          = 1'b0;
    last_accept    = 0;
    last_mid       = 0;
    run            = 0;
    after_boundary = 1'b0;
    level          = 1'b0;
    bits           = 0;
  endtask

  // clock edges of either sense are numbered from the rising edge at FIRST_RISE_PS; a slot is
  // such a number, and the first edge strictly after a pulse is the slot that sees it
  function automatic longint edge_seeing(input longint rise_ps);
    return (rise_ps - FIRST_RISE_PS) / UNIT_PS + 1;
  endfunction

  function automatic longint edge_ps(input longint slot);
    return FIRST_RISE_PS + slot * UNIT_PS;
  endfunction

  // rising edges have even numbers
  function automatic longint rising_from(input longint slot);
    return slot + (slot & 1);
  endfunction

  function automatic longint output_ps(input longint slot);
    return edge_ps(rising_from(slot) + OUTPUT_LAG);
  endfunction

  function automatic bit in_half(input longint span);
    return span >= HALF_LO && span <= HALF_HI;
  endfunction

  function automatic bit in_full(input longint span);
    return span >= FULL_LO && span <= FULL_HI;
  endfunction

  task automatic schedule(input longint at_ps, input int kind, input int value);
    int place;
    place = event_ps.size();
    while (place > 0 && event_ps[place - 1] > at_ps) place--;
    event_ps.insert(place, at_ps);
    event_kind.insert(place, kind);
    event_value.insert(place, value);
  endtask

  task automatic lose();
    schedule(output_ps(last_mid + FULL_HI), MISS, 1);
    schedule(output_ps(last_mid + FULL_HI), LOCK_OFF, 0);
    mode           = HUNT;
    run            = 0;
    after_boundary = 1'b0;
  endtask

  task automatic mid_bit(input longint slot, input bit value);
    last_mid = slot;
    if (mode != PAYLOAD) return;
    level = value;
    bits++;
    schedule(output_ps(slot), VALID, value);
    if (bits == FRAME_BITS) begin
      schedule(output_ps(slot) + CLOCK_PS, LOCK_OFF, 0);
      mode = HUNT;
      run  = 0;
    end
  endtask

  task automatic take_pulse(input longint rise_ps);
    longint slot;
    longint span;
    slot = edge_seeing(rise_ps);
    if (mode != HUNT && slot > last_mid + FULL_HI) begin
      lose();
      // a pulse in the cycle in which the loss is found
      if (rising_from(slot) == rising_from(last_mid + FULL_HI)) begin
        if (in_half(slot - last_accept) || in_full(slot - last_accept)) last_accept = slot;
        return;
      end
    end
    span = slot - last_accept;
    if (mode == HUNT) begin
      if (heard && !in_half(span) && !in_full(span) && span <= FULL_HI) return;
      run         = (heard && in_full(span)) ? run + 1 : 0;
      heard       = 1'b1;
      last_accept = slot;
      last_mid    = slot;
      if (run == LOCK_RUN) begin
        mode           = PREAMBLE;
        run            = 0;
        after_boundary = 1'b0;
        schedule(output_ps(slot), LOCK_ON, 1);
      end
      return;
    end
    if (!in_half(span) && !in_full(span)) return;
    last_accept = slot;
    if (!after_boundary && in_full(span)) begin
      mid_bit(slot, !level);
    end else if (!after_boundary) begin
      after_boundary = 1'b1;
    end else if (in_half(span)) begin
      after_boundary = 1'b0;
      if (mode == PREAMBLE) begin
        last_mid = slot;
        mode     = PAYLOAD;
        level    = 1'b1;
        bits     = 0;
      end else begin
        mid_bit(slot, level);
      end
    end
    // a bit interval after a boundary pulse ends past the bit window, so the loss is found first
  endtask

  task automatic take_reset(input longint on_ps);
    if (mode != HUNT) lose();
    while (event_ps.size() > 0 && event_ps[event_ps.size() - 1] >= on_ps) begin
      void'(event_ps.pop_back());
      void'(event_kind.pop_back());
      void'(event_value.pop_back());
    end
    schedule(on_ps, RESET_ON, 0);
    forget();
  endtask

  function automatic bit held_in_reset(input longint at_ps);
    foreach (reset_on_ps[index]) begin
      if (at_ps >= reset_on_ps[index] && at_ps < reset_off_ps[index]) return 1'b1;
    end
    return 1'b0;
  endfunction

  // pulses and reset spans must each be given in rising order of time
  task automatic predict();
    int next_pulse;
    int next_reset;
    next_pulse = 0;
    next_reset = 0;
    forget();
    while (next_pulse < pulse_ps.size() || next_reset < reset_on_ps.size()) begin
      if (next_reset < reset_on_ps.size()
          && (next_pulse == pulse_ps.size() || reset_on_ps[next_reset] <= pulse_ps[next_pulse])) begin
        take_reset(reset_on_ps[next_reset]);
        next_reset++;
      end else begin
        if (!held_in_reset(pulse_ps[next_pulse])) take_pulse(pulse_ps[next_pulse]);
        next_pulse++;
      end
    end
    if (mode != HUNT) lose();
    walked      = 0;
    valid_until = 0;
    miss_until  = 0;
    exp_valid   = 1'b0;
    exp_data    = 1'b0;
    exp_locked  = 1'b0;
    exp_miss    = 1'b0;
  endtask

  // expected outputs at a time, which must not fall on a clock edge
  task automatic expect_at(input longint at_ps);
    while (walked < event_ps.size() && event_ps[walked] <= at_ps) begin
      case (event_kind[walked])
        VALID: begin
          valid_until = event_ps[walked] + CLOCK_PS;
          exp_data    = event_value[walked] != 0;
        end
        MISS:     miss_until = event_ps[walked] + CLOCK_PS;
        LOCK_ON:  exp_locked = 1'b1;
        LOCK_OFF: exp_locked = 1'b0;
        RESET_ON: begin
          valid_until = 0;
          miss_until  = 0;
          exp_data    = 1'b0;
          exp_locked  = 1'b0;
        end
        default: ;
      endcase
      walked++;
    end
    exp_valid = at_ps < valid_until;
    exp_miss  = at_ps < miss_until;
  endtask

  // the first time after the one last read at which an expected output may change
  function automatic longint next_change_ps(input longint at_ps);
    longint next;
    next = (walked < event_ps.size()) ? event_ps[walked] : 64'h7fff_ffff_ffff_ffff;
    if (valid_until > at_ps && valid_until < next) next = valid_until;
    if (miss_until > at_ps && miss_until < next) next = miss_until;
    return next;
  endfunction

endmodule
