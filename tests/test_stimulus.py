from soplar import stimulus


def test_prbs7_has_period_127_and_64_ones():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127][shift:] + bits[:127][:shift] != bits[:127] for shift in range(1, 127))


def test_manchester_marks_every_mid_bit_and_each_repeat():
    period = 50e-9
    edges = stimulus.manchester_edges([1, 0, 1, 1, 0, 0], period, start=0.0)
    mids = [(index + 0.5) * period for index in range(6)]
    assert all(any(abs(edge - mid) < 1e-15 for edge in edges) for mid in mids)
    boundaries = sorted(set(edges) - set(mids))
    assert boundaries == [3 * period, 5 * period]


def test_preamble_gives_six_full_bits_then_two_halves():
    period = stimulus.bit_period(20)
    edges = stimulus.manchester_edges(list(stimulus.PREAMBLE), period, start=0.0)
    gaps = [round((later - earlier) / period * 2) for earlier, later in zip(edges, edges[1:])]
    assert gaps[:8] == [2, 2, 2, 2, 2, 2, 1, 1]


def test_transmitter_runs_fast():
    assert 49.79e-9 < stimulus.bit_period(20) < 49.81e-9


def test_droop_source_settles_back_to_the_pin_level():
    times, pin = stimulus.droop_shape(100e-9, edge=200e-9, length=1e-6)
    source = stimulus.source_for_pin(times, pin)
    assert abs(source[0]) < 1e-12
    middle = times.index(min(times, key=lambda time: abs(time - 800e-9)))
    assert source[middle] < pin[middle]
    assert abs(source[-1] - pin[-1]) < 0.05
