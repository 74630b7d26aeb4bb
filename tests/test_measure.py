from pathlib import Path

import pytest

from soplar import measure, stimulus

CASES = Path(__file__).parent / "cases"
VDD = 1.2
STEP = 50e-12


def ramp_trace(events, stop, low=0.0, high=VDD, edge=100e-12):
    """Piecewise-linear trace sampled every 50 ps; events are (time, level) steps with 100 ps edges."""
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    values = []
    for time in times:
        level = low
        for when, target in events:
            if time >= when + edge:
                level = target
            elif time > when:
                level = level + (target - level) * (time - when) / edge
        values.append(level)
    return times, values


def decoder_wave(bits, flips=(), misses=(), skip=(), stop=None):
    period = 50e-9
    start = 300e-9
    data_events, valid_events, miss_events = [], [], []
    for index, bit in enumerate(bits):
        if index in skip:
            continue
        at = start + index * period
        value = bit ^ (index in flips)
        data_events.append((at, VDD if value else 0.0))
        valid_events += [(at, VDD), (at + 6.25e-9, 0.0)]
    for at in misses:
        miss_events += [(at, VDD), (at + 6.25e-9, 0.0)]
    stop = stop or start + len(bits) * period + 100e-9
    time, data = ramp_trace(data_events, stop)
    _, valid = ramp_trace(valid_events, stop)
    _, miss = ramp_trace(miss_events, stop)
    return {"time": time, "data": data, "valid": valid, "miss": miss, "locked": [0.0] * len(time),
            "rx_out": [0.0] * len(time), "frame_done": [0.0] * len(time), "frame_good": [0.0] * len(time)}


BITS = stimulus.prbs7(32)


def test_clean_frame_counts_no_error():
    found = measure.count_errors(decoder_wave(BITS), BITS, 0, 2e-6, VDD / 2)
    assert found["errors"] == 0
    assert found["decoded_bits"] == 32


def test_planted_flips_are_counted():
    found = measure.count_errors(decoder_wave(BITS, flips=(0, 7, 31)), BITS, 0, 2e-6, VDD / 2)
    assert found["wrong_bits"] == 3
    assert found["errors"] == 3


def test_missing_bits_and_miss_flags_are_counted():
    found = measure.count_errors(decoder_wave(BITS, misses=(1.7e-6,), skip=(30, 31)), BITS, 0, 1.9e-6, VDD / 2)
    assert found["missing_bits"] == 2
    assert found["miss_flags"] == 1
    assert found["errors"] == 3


def test_frame_cut_short_fails():
    with pytest.raises(measure.WaveformError):
        measure.count_errors(decoder_wave(BITS[:20]), BITS, 0, 2.0e-6, VDD / 2)


def write_wave(path, wave, names):
    rows = zip(*(wave[name] for name in ["time", *names]))
    path.write_text(" ".join(["time", *names]) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_frame_printout_gives_bits_and_errors(tmp_path, capsys):
    path = tmp_path / "link20.dat"
    write_wave(path, decoder_wave(BITS, flips=(5,), stop=2.4e-6), measure.LINK_COLUMNS)
    measure.show_frame(path, VDD)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "sent    " + "".join(map(str, BITS))
    assert lines[1] == "decoded " + "".join(str(bit ^ (index == 5)) for index, bit in enumerate(BITS))
    assert lines[2] == "errors  1"


def test_frame_printout_of_a_cut_file_fails(tmp_path):
    path = tmp_path / "link20.dat"
    write_wave(path, decoder_wave(BITS, stop=2.4e-6), measure.LINK_COLUMNS)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:20000]))
    with pytest.raises(measure.WaveformError):
        measure.show_frame(path, VDD)


def test_longest_pulse_in_either_order():
    time, output = ramp_trace([(100e-9, VDD), (103e-9, 0.0), (130e-9, VDD), (150e-9, 0.0)], 300e-9)
    assert measure.longest_pulse(time, output, VDD / 2, 50e-9, 250e-9) == pytest.approx(20e-9, abs=1e-12)
    time, output = ramp_trace([(100e-9, VDD), (125e-9, 0.0), (130e-9, VDD), (134e-9, 0.0)], 300e-9)
    assert measure.longest_pulse(time, output, VDD / 2, 50e-9, 250e-9) == pytest.approx(25e-9, abs=1e-12)


def test_longest_pulse_cut_by_the_window_counts_to_its_end():
    time, output = ramp_trace([(100e-9, VDD)], 300e-9)
    assert measure.longest_pulse(time, output, VDD / 2, 50e-9, 250e-9) == pytest.approx(150e-9 - 50e-12, abs=1e-12)
    assert measure.longest_pulse(time, output, VDD / 2, 150e-9, 250e-9) == pytest.approx(100e-9, abs=1e-12)


def test_false_pulse_lag_in_either_order():
    events = [(100e-9, VDD), (103e-9, 0.0), (114e-9, VDD), (117e-9, 0.0), (125e-9, VDD), (128e-9, 0.0),
              (144e-9, VDD), (147e-9, 0.0)]
    time, output = ramp_trace(events, 300e-9)
    assert measure.latest_false_pulse(time, output, VDD / 2, 50e-9, 250e-9, 22e-9) == pytest.approx(19e-9, abs=1e-12)
    events = [(100e-9, VDD), (103e-9, 0.0), (119e-9, VDD), (122e-9, 0.0), (125e-9, VDD), (128e-9, 0.0),
              (139e-9, VDD), (142e-9, 0.0)]
    time, output = ramp_trace(events, 300e-9)
    assert measure.latest_false_pulse(time, output, VDD / 2, 50e-9, 250e-9, 22e-9) == pytest.approx(19e-9, abs=1e-12)


def test_no_false_pulse_gives_zero():
    time, output = ramp_trace([(100e-9, VDD), (103e-9, 0.0), (125e-9, VDD), (128e-9, 0.0)], 300e-9)
    assert measure.latest_false_pulse(time, output, VDD / 2, 50e-9, 250e-9, 22e-9) == 0.0


def test_false_pulse_of_a_short_waveform_fails():
    time, output = ramp_trace([(100e-9, VDD)], 200e-9)
    with pytest.raises(measure.WaveformError):
        measure.latest_false_pulse(time, output, VDD / 2, 50e-9, 250e-9, 22e-9)


def test_longest_pulse_of_a_short_waveform_fails():
    time, output = ramp_trace([(100e-9, VDD)], 200e-9)
    with pytest.raises(measure.WaveformError):
        measure.longest_pulse(time, output, VDD / 2, 50e-9, 250e-9)


def test_miss_flag_after_the_frame_is_not_counted():
    found = measure.count_errors(decoder_wave(BITS, misses=(1.95e-6,)), BITS, 0, 1.9e-6, VDD / 2)
    assert found["miss_flags"] == 0


def pin_and_output(delays, depth=0.05, width=3e-9, out_width=4e-9):
    """Pin dips of the given depth at 100 ns spacing, output pulses the given delays after each
    dip's 50% crossing on the way down (the falling edge takes 1 ns, so 50% is 0.5 ns in)."""
    pin_events, out_events = [], []
    for index, delay in enumerate(delays):
        at = 100e-9 + index * 100e-9
        pin_events += [(at, VDD - depth), (at + width, VDD)]
        rise = at + 0.5e-9 + delay - 0.5e-9 * 0.1  # output edges take 100 ps, 50% is 50 ps in
        out_events += [(rise, VDD), (rise + out_width, 0.0)]
    stop = 100e-9 + len(delays) * 100e-9
    time, pin = ramp_trace(pin_events, stop, low=VDD, high=VDD, edge=1e-9)
    _, out = ramp_trace(out_events, stop)
    return time, pin, out, [100e-9 + index * 100e-9 for index in range(len(delays))]


def test_delay_known_to_the_picosecond():
    time, pin, out, starts = pin_and_output([3.217e-9])
    found = measure.pulse_delays(time, pin, out, starts, 30e-9, VDD / 2)
    assert found[0] == pytest.approx(3.217e-9, abs=1e-12)


@pytest.mark.parametrize("delays", [[2.0e-9, 5.5e-9], [5.5e-9, 2.0e-9]])
def test_worst_delay_in_both_orders(delays):
    time, pin, out, starts = pin_and_output(delays)
    found = measure.pulse_delays(time, pin, out, starts, 30e-9, VDD / 2)
    assert measure.worst(found) == pytest.approx(5.5e-9, abs=1e-12)
    assert min(found) == pytest.approx(2.0e-9, abs=1e-12)


def test_missing_output_pulse_fails():
    time, pin, out, starts = pin_and_output([3e-9])
    with pytest.raises(measure.WaveformError):
        measure.pulse_delays(time, pin, [0.0] * len(out), starts, 30e-9, VDD / 2)


MARKERS = (1.0e-6, 1.1e-6)


def marker_output(extra=(), pulses=MARKERS, high_from=None):
    events = []
    for at in pulses:
        events += [(at + 5e-9, VDD), (at + 9e-9, 0.0)]
    for at in extra:
        events += [(at, VDD), (at + 3e-9, 0.0)]
    if high_from is not None:
        events = [(high_from, VDD)] + events
    events.sort()
    return ramp_trace(events, 1.3e-6)


def test_quiet_receiver_with_markers_has_no_transition():
    time, out = marker_output()
    found = measure.count_transitions(time, out, VDD / 2, (0.2e-6, 1.2e-6), MARKERS, 30e-9)
    assert found["transitions"] == 0


def test_flat_trace_through_the_markers_counts_a_miss():
    time, out = marker_output(pulses=())
    found = measure.count_transitions(time, out, VDD / 2, (0.2e-6, 1.2e-6), MARKERS, 30e-9)
    assert found["missed_markers"] == 2
    assert found["transitions"] >= 1


def test_stray_pulse_gives_two_edges():
    time, out = marker_output(extra=(0.5e-6,))
    found = measure.count_transitions(time, out, VDD / 2, (0.2e-6, 1.2e-6), MARKERS, 30e-9)
    assert found["stray_edges"] == 2


def test_output_high_at_idle_counts_one():
    time, out = marker_output(high_from=0.0)
    found = measure.count_transitions(time, out, VDD / 2, (0.2e-6, 1.2e-6), MARKERS, 30e-9)
    assert found["stuck_high"] == 1
    assert found["transitions"] >= 1


def test_double_pulse_on_a_marker_counts_one():
    time, out = marker_output(extra=(1.0e-6 + 15e-9,))
    found = measure.count_transitions(time, out, VDD / 2, (0.2e-6, 1.2e-6), MARKERS, 30e-9)
    assert found["missed_markers"] == 1


def test_settle_time_from_ramp_end():
    times = [index * 1e-9 for index in range(1500)]
    offset = [0.05 if time < 700e-9 else 0.001 for time in times]
    output = [0.0] * len(times)
    found = measure.settle_time(times, offset, output, VDD / 2, 200e-9, 1300e-9, 5e-3)
    assert found == pytest.approx(499e-9, abs=1e-12)


def test_unsettled_receiver_fails():
    times = [index * 1e-9 for index in range(1500)]
    with pytest.raises(measure.WaveformError):
        measure.settle_time(times, [0.05] * len(times), [0.0] * len(times), VDD / 2, 200e-9, 1300e-9, 5e-3)


@pytest.mark.parametrize("name", ["truncated.dat", "garbled.dat", "wrong_columns.dat", "absent.dat"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(measure.WaveformError):
        measure.read_waveform(CASES / name, ["data", "valid", "miss", "locked"])


def test_worst_of_nothing_fails():
    with pytest.raises(measure.WaveformError):
        measure.worst([])


def test_post_script_fails_without_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["link20"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


EDGES = (100e-9, 125e-9, 150e-9)


def reflection_output(pulses):
    """Output pulses given as (rise, fall) pairs, 100 ps edges."""
    events = []
    for rise, fall in pulses:
        events += [(rise, VDD), (fall, 0.0)]
    return ramp_trace(sorted(events), 200e-9)


def test_reflection_release_known_to_the_picosecond():
    time, out = reflection_output([(101e-9, 105e-9), (114e-9, 121.3e-9), (126e-9, 130e-9), (151e-9, 155e-9)])
    missed, releases = measure.reflection_pulses(time, out, EDGES, 8e-9, VDD / 2)
    assert missed == 0
    assert measure.worst(releases) == pytest.approx(21.35e-9, abs=1e-12)


def test_reflection_merged_with_the_next_pulse_is_missed():
    time, out = reflection_output([(101e-9, 105e-9), (114e-9, 131e-9), (151e-9, 155e-9)])
    missed, _ = measure.reflection_pulses(time, out, EDGES, 8e-9, VDD / 2)
    assert missed == 1


@pytest.mark.parametrize("releases", [(18e-9, 5e-9), (5e-9, 18e-9)])
def test_reflection_worst_release_in_both_orders(releases):
    first, second = releases
    time, out = reflection_output([(101e-9, 100e-9 + first), (126e-9, 125e-9 + second), (151e-9, 155e-9)])
    _, found = measure.reflection_pulses(time, out, EDGES, 8e-9, VDD / 2)
    assert measure.worst(found) == pytest.approx(18.05e-9, abs=1e-12)


def test_reflection_output_stuck_high_fails():
    time, out = reflection_output([(101e-9, 190e-9)])
    missed, _ = measure.reflection_pulses(time, out, EDGES, 8e-9, VDD / 2)
    assert missed == 2


# the CRC frame's ends

def ends_trace(ends, stop=400e-9):
    done_events, good_events = [], []
    for at, good in ends:
        done_events += [(at, VDD), (at + 6.25e-9, 0.0)]
        if good:
            good_events += [(at, VDD), (at + 6.25e-9, 0.0)]
    time, done = ramp_trace(done_events, stop)
    _, good = ramp_trace(good_events, stop)
    return time, done, good


@pytest.mark.parametrize("ends, counted", [
    ([(200e-9, True)], (1, 1)),
    ([(200e-9, False)], (1, 0)),
    ([(150e-9, False), (250e-9, True)], (2, 1)),
    ([(150e-9, True), (250e-9, False)], (2, 1)),
    ([], (0, 0)),
])
def test_frame_ends_and_good_ones(ends, counted):
    time, done, good = ends_trace(ends)
    assert measure.frame_ends(time, done, good, VDD / 2, 100e-9, 350e-9) == counted


def test_frame_end_outside_the_window_is_not_counted():
    time, done, good = ends_trace([(50e-9, True), (200e-9, False)])
    assert measure.frame_ends(time, done, good, VDD / 2, 100e-9, 350e-9) == (1, 0)


def crc_wave(bits, ends, stop=3.3e-6):
    """Decoded bits from 300 ns, inside the CRC frame's window, and frame ends one bit apart
    after the last bit."""
    wave = decoder_wave(bits, stop=stop)
    last = 300e-9 + len(bits) * 50e-9
    _, done, good = ends_trace([(last + index * 50e-9, kept) for index, kept in enumerate(ends)], stop)
    wave["frame_done"], wave["frame_good"] = done, good
    return wave


WORD_BITS = [(stimulus.CRC_WORD >> (31 - index)) & 1 for index in range(32)]


@pytest.fixture
def crc_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path / "link_crc.dat"


@pytest.mark.parametrize("ends, errors", [([True], 0), ([False], 1), ([], 1), ([True, True], 1),
                                          ([False, True], 2)])
def test_crc_frame_errors_count_the_frame_end(crc_run, ends, errors):
    write_wave(crc_run, crc_wave(WORD_BITS, ends), measure.LINK_COLUMNS)
    found = measure.crc_frame_figures()
    assert found["errors"] == errors
    assert found["decoded_bits"] == 32


def test_crc_frame_with_a_wrong_bit(crc_run):
    flipped = [bit ^ (index == 3) for index, bit in enumerate(WORD_BITS)]
    write_wave(crc_run, crc_wave(flipped, [True]), measure.LINK_COLUMNS)
    assert measure.crc_frame_figures()["errors"] == 1


def test_crc_frame_without_its_columns_fails(crc_run):
    write_wave(crc_run, decoder_wave(WORD_BITS, stop=3.3e-6), measure.LINK_COLUMNS[:5])
    with pytest.raises(measure.WaveformError):
        measure.crc_frame_figures()
