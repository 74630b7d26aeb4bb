import ast
import json
import math
from pathlib import Path

import pytest

from soplar import blocks, corner, mismatch, model, thresholds
from soplar.bracket import least_passing
from soplar.spice import RunError


def parameters(**changes):
    # the release clears the next pulse by 8 ns, 160 timing sigmas
    values = dict(chain_gain=8.0, retention=0.8, utp_pin=15e-3, ltp_pin=9e-3, hysteresis=8e-3,
                  offset_sigma=1e-3, noise=0.5e-3, noise_band=1e9,
                  release=20e-9, rise_lag=3e-9, release_slew=80e6)
    values.update(changes)
    return model.Parameters(**values)


# gaussian tail

def test_tail_at_six_sigma():
    assert model.log10_tail(6.0, 1.0) == pytest.approx(math.log10(9.8659e-10), abs=1e-3)


def test_tail_scales_with_noise():
    assert model.log10_tail(3e-3, 0.5e-3) == pytest.approx(model.log10_tail(6.0, 1.0))
    assert model.log10_tail(3e-3, 1e-3) > model.log10_tail(6e-3, 1e-3)


def test_tail_series_meets_erfc():
    assert model.log10_tail(30.0, 1.0) == pytest.approx(math.log10(0.5 * math.erfc(30 / math.sqrt(2))), abs=1e-3)
    assert model.log10_tail(40.0, 1.0) == pytest.approx(-349.43, abs=0.05)


def test_negative_margin_is_near_certain():
    assert model.log10_tail(-5e-3, 0.5e-3) == pytest.approx(0.0, abs=1e-6)


# margins and terms

def test_eye_margin():
    p = parameters()
    assert model.eye_margin_v(40e-3, p, 3e-3) == pytest.approx(40e-3 * 0.8 - 15e-3 - 3e-3)


def test_untrimmed_offset_is_three_sigma():
    assert model.untrimmed_offset_v(parameters(offset_sigma=2e-3)) == pytest.approx(6e-3)


def test_hysteresis_is_referred_to_the_pin():
    assert model.hysteresis_pin_v(parameters(hysteresis=8e-3, chain_gain=4.0)) == pytest.approx(2e-3)


def test_each_term_can_set_the_rate():
    # re-arm margin 6 mV (12 sigma) against an eye of 14 mV and an idle margin of 12 mV
    p = parameters()
    stuck = math.log10(2) + model.log10_tail(6e-3, 0.5e-3)
    assert model.log10_ber(40e-3, p) == pytest.approx(stuck, abs=1e-6)

    # a small pulse: the eye sets the rate
    missed = math.log10(2) + model.log10_tail(24e-3 * 0.8 - 18e-3, 0.5e-3)
    assert model.log10_ber(24e-3, p) == pytest.approx(missed, abs=0.01)

    # a low threshold: false pulses at idle, 100 looks a bit
    low = parameters(utp_pin=6e-3, ltp_pin=12e-3)
    false = 2 + model.log10_tail(3e-3, 0.5e-3)
    assert model.log10_ber(40e-3, low) == pytest.approx(false, abs=0.01)


def test_more_offset_or_noise_raises_the_rate():
    base = model.log10_ber(30e-3, parameters())
    assert model.log10_ber(30e-3, parameters(offset_sigma=2e-3)) > base
    assert model.log10_ber(30e-3, parameters(noise=1e-3)) > base
    assert model.log10_ber(30e-3, parameters(retention=0.7)) > base


# release before the next pulse

def test_timing_margin():
    assert model.timing_margin_s(parameters(release=31e-9, rise_lag=3.25e-9)) == pytest.approx(-2.75e-9)
    assert model.timing_margin_s(parameters(release=26.9e-9, rise_lag=2.2e-9)) == pytest.approx(0.3e-9)


def test_timing_sigma_is_input_noise_over_slew():
    p = parameters(noise=0.3e-3, chain_gain=7.5, release_slew=80e6)
    assert model.timing_sigma_s(p) == pytest.approx(0.3e-3 * 7.5 / 80e6)


def test_timing_term_at_four_sigma():
    # margin 0.2 ns, sigma 4 mV / 80 mV/ns = 0.05 ns
    p = parameters(release=27.8e-9, rise_lag=3e-9, noise=0.5e-3, chain_gain=8.0, release_slew=80e6)
    assert model.log10_timing(p) == pytest.approx(math.log10(2 * 3.16712e-5), abs=1e-4)


def test_late_release_sets_the_rate_and_leaves_the_eye():
    early = parameters()
    late = parameters(release=31e-9, rise_lag=3.25e-9)
    assert model.log10_timing(late) == 0.0
    assert model.log10_ber(40e-3, late) == 0.0
    assert model.log10_ber_eye(40e-3, late) == pytest.approx(model.log10_ber_eye(40e-3, early))
    assert model.log10_ber(40e-3, early) == pytest.approx(model.log10_ber_eye(40e-3, early))


def test_rates_are_clamped_at_one():
    assert model.log10_sum(0.3, 0.3) == 0.0
    assert model.log10_sum(-3.0, -3.0) == pytest.approx(-3 + math.log10(2))
    closed = parameters(retention=0.1)
    assert model.log10_ber_eye(40e-3, closed) == 0.0


def test_frame_error():
    assert model.log10_frame_error(-9.0, 56) == pytest.approx(math.log10(56e-9), abs=1e-6)
    assert model.log10_frame_error(math.log10(0.5), 2) == pytest.approx(math.log10(0.75))
    assert model.log10_frame_error(0.0, 40) == 0.0
    assert model.log10_frame_error(-400.0, 56) == pytest.approx(-400 + math.log10(56))
    assert model.log10_frame_error(-299.0, 56) == pytest.approx(-299 + math.log10(56))


def test_figures_print_every_rate():
    found = model.figures(parameters(release=31e-9, rise_lag=3.25e-9))
    assert found["ber_log10"] == 0.0 and found["fer_log10"] == 0.0 and found["fer40_log10"] == 0.0
    assert found["ber_eye_log10"] < -9
    found = model.figures(parameters(utp_pin=17e-3))
    assert found["fer_log10"] == pytest.approx(found["ber_log10"] + math.log10(56), abs=1e-6)
    assert found["fer40_log10"] == pytest.approx(found["ber_log10"] + math.log10(40), abs=1e-6)


@pytest.mark.parametrize("changes", [{"noise": float("nan")}, {"release": "31 ns"}, {"release_slew": 0.0},
                                     {"chain_gain": -7.4}, {"rise_lag": True}])
def test_bad_parameters_fail(changes):
    with pytest.raises(ValueError):
        parameters(**changes)


# least error-free amplitude

def test_least_amplitude_lies_above_threshold_over_retention():
    p = parameters(noise=1e-6)
    least = model.least_error_free_amplitude(p)
    assert 15e-3 / 0.8 <= least <= 15e-3 / 0.8 + model.AMPLITUDE_STEP


def test_least_amplitude_follows_the_threshold():
    low = model.least_error_free_amplitude(parameters(utp_pin=10e-3))
    high = model.least_error_free_amplitude(parameters(utp_pin=30e-3))
    assert high - low == pytest.approx(20e-3 / 0.8, abs=2 * model.AMPLITUDE_STEP)


def test_least_amplitude_ignores_the_release():
    assert model.least_error_free_amplitude(parameters(release=31e-9)) == model.least_error_free_amplitude(parameters())


def test_bisection_halves_onto_the_resolution_without_an_extra_run():
    levels = []

    def fires(level):
        levels.append(level)
        return level, level >= 15.4e-3

    assert least_passing(fires, 15.5e-3, 1e-3, 0.25e-3, 4) == pytest.approx(15.5e-3)
    assert len(levels) == 5


# parameter files

def test_parameters_round_trip(tmp_path):
    p = parameters()
    model.write_parameters(tmp_path, p, {"offset_samples": 16})
    assert model.read_parameters(tmp_path / "parameters.json") == p


@pytest.mark.parametrize("text", [None, "", "{\"parameters\": {\"chain_gain\": 8.0}}", "chain_gain = 8"])
def test_bad_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_parameter_file_without_the_timing_fields_fails(tmp_path):
    record = {"parameters": {name: value for name, value in vars(parameters()).items()
                             if name not in ("release", "rise_lag", "release_slew")}}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_model_command_fails_on_missing_parameters(tmp_path, capsys):
    assert corner.main(["--from", str(tmp_path / "none.json")]) == 1
    assert "model error" in capsys.readouterr().err


def test_model_command_prints_the_rates(tmp_path, capsys):
    model.write_parameters(tmp_path, parameters(), {})
    assert corner.main(["--from", str(tmp_path / "parameters.json")]) == 0
    printed = capsys.readouterr().out
    for name in ("ber_log10", "ber_eye_log10", "timing_log10", "fer_log10", "fer40_log10"):
        assert f"\n{name} = " in "\n" + printed


def imports(module):
    tree = ast.parse((Path(__file__).resolve().parent.parent / "soplar" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "soplar":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("soplar."):
            found.add(node.module.split(".")[1])
    return found


def test_no_import_circle():
    assert imports("model") <= {"bracket"}
    for lower in ("blocks", "bursts", "thresholds", "spice", "bracket"):
        assert not imports(lower) & {"model", "corner", "amplitude", "mismatch"}, lower
    assert "amplitude" not in imports("corner")


# block runs

def frame(responses, depth=10e-3, chain_gain=8.0):
    """Pin and Schmitt input of a frame: idle to 220 ns, then one dip of the given depth every
    25 ns with the given chain responses."""
    time, pin, diff, out = [], [], [], []
    step = 0.1e-9
    for index in range(int(520e-9 / step)):
        when = index * step
        level, signal = 1.2, 0.0
        for number, response in enumerate(responses):
            start = 230e-9 + 25e-9 * number
            if start <= when < start + 3e-9:
                level = 1.2 - depth
            if start + 1e-9 <= when < start + 5e-9:
                signal = response * depth * chain_gain
        time.append(when)
        pin.append(level)
        diff.append(signal)
        out.append(0.0)
    return {"time": time, "pin": pin, "diff": diff, "rx_out": out}


def test_retention_is_the_weakest_pulse():
    responses = [1.0, 0.9, 0.95, 0.7, 1.0, 0.8, 0.9, 1.0, 0.85]
    found, count, depth = blocks.frame_retention(frame(responses), 8.0, 0.6)
    assert found == pytest.approx(0.7, rel=1e-6)
    assert count == len(responses)
    assert depth == pytest.approx(10e-3)
    found, _, _ = blocks.frame_retention(frame(list(reversed(responses))), 8.0, 0.6)
    assert found == pytest.approx(0.7, rel=1e-6)


def test_retention_halves_with_twice_the_gain():
    responses = [0.8] * 9
    found, _, _ = blocks.frame_retention(frame(responses), 16.0, 0.6)
    assert found == pytest.approx(0.4, rel=1e-6)


def test_retention_run_that_fires_fails():
    wave = frame([1.0] * 9)
    wave["rx_out"][3000] = 1.2
    with pytest.raises(RunError):
        blocks.frame_retention(wave, 8.0, 0.6)


def test_retention_needs_the_preamble():
    with pytest.raises(RunError):
        blocks.frame_retention(frame([1.0] * 4), 8.0, 0.6)


def test_offset_seeds_are_signoff_samples():
    assert blocks.OFFSET_SEEDS == tuple(range(1, 21))


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1 method=gear\n.temp -20\n")
    text = blocks.mismatch_header(header, 107)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert "seed=107 " in text and "seed=1 " not in text


def test_mismatch_header_without_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(RunError):
        blocks.mismatch_header(header, 101)


RECEIVER = ".subckt soplar_rx ibias rx_out vdd vss\nxls ls vdd vss soplar_ls\n" \
           "xbias ibias nb_ext nb_st pb_ext vdd vss soplar_bias\nxcore ls nb_ext pb_ext nb_st rx_out vdd vss soplar_core\n.ends\n"
BIAS = ".subckt soplar_bias ibias nb_ext nb_st pb_ext vdd vss\nxrt sdeg vss vss rhigh w=1u l=9u\n.ends\n"


def test_resistor_paths_of_a_flat_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt soplar_core in nb_ext pb_ext nb_st out vdd vss\n"
                       "X7 main gate vss rhigh l=33u w=0.5u b=0\n"
                       "X17 a outp vss rppd l=20u w=0.5u b=0\n"
                       "X3 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n" + BIAS +
                       ".subckt other a b\nxr a b vss rppd w=1u l=1u\n.ends\n")
    (tmp_path / "rx.spice").write_text(RECEIVER)
    paths = blocks.resistor_paths([netlist, tmp_path / "rx.spice"])
    assert paths == {"rhigh": ["xrx.xbias.xrt", "xrx.xcore.x7"], "rppd": ["xrx.xcore.x17"]}


def test_resistor_paths_through_the_schematic_core(tmp_path):
    (tmp_path / "cells.spice").write_text(BIAS)
    (tmp_path / "core.spice").write_text(
        ".subckt soplar_core in nb_ext pb_ext nb_st out vdd vss\nxext in nb_ext pb_ext outp outn vdd vss soplar_ext\n.ends\n"
        ".subckt soplar_ext in nbias pbias outp outn vdd vss\nxfb main gate vss soplar_ext_fb\n"
        "xrd outp outn vss rppd w=0.5u l=100u\n.ends\n"
        ".subckt soplar_ext_fb out gate vss\nxrf out gate vss rhigh w=0.5u l=33u\n.ends\n")
    (tmp_path / "rx.spice").write_text(RECEIVER)
    paths = blocks.resistor_paths([tmp_path / name for name in ("cells.spice", "core.spice", "rx.spice")])
    assert paths == {"rhigh": ["xrx.xbias.xrt", "xrx.xcore.xext.xfb.xrf"], "rppd": ["xrx.xcore.xext.xrd"]}


@pytest.mark.parametrize("text", ["", ".subckt soplar_rx a\nxs a soplar_rx\n.ends\n"])
def test_resistor_paths_without_a_receiver_fail(tmp_path, text):
    (tmp_path / "rx.spice").write_text(text)
    with pytest.raises(RunError):
        blocks.resistor_paths([tmp_path / "rx.spice"])


def test_resistor_paths_of_a_missing_file_fail(tmp_path):
    with pytest.raises(RunError):
        blocks.resistor_paths([tmp_path / "none.spice"])


def test_resistor_noise_takes_whole_instance_names():
    contributions = {"n.xrx.xcore.xext.x7.nr1": 3e-6, "n.xrx.xcore.xext.x70.nsg13_lv_nmos": 4e-6,
                     "r.xrx.xcore.xext.x17.r1": 4e-6, "rsrc": 9e-6}
    paths = {"rhigh": ["xrx.xcore.xext.x7"], "rppd": ["xrx.xcore.xext.x17"]}
    assert blocks.resistor_noise(contributions, paths) == {"rhigh": pytest.approx(3e-6), "rppd": pytest.approx(4e-6)}


@pytest.mark.parametrize("paths", [{"rhigh": [], "rppd": ["xrx.xcore.xext.x17"]},
                                   {"rhigh": ["xrx.xcore.xext.x8"], "rppd": ["xrx.xcore.xext.x17"]}])
def test_resistors_without_noise_fail(paths):
    contributions = {"n.xrx.xcore.xext.x7.nr1": 3e-6, "r.xrx.xcore.xext.x17.r1": 4e-6}
    with pytest.raises(RunError):
        blocks.resistor_noise(contributions, paths)


# noise referred to the Schmitt trigger's input

def test_flat_noise_integrates_over_the_band():
    rows = [(frequency, 1e-7) for frequency in (1e6, 1e7, 1e8, 1e9)]
    assert blocks.integrated_noise(rows) == pytest.approx(1e-7 * math.sqrt(1e9 - 1e6))


def test_noise_integral_squares_the_density():
    rows = [(0.0, 0.0), (1.0, 2.0)]
    assert blocks.integrated_noise(rows) == pytest.approx(math.sqrt(2.0))


@pytest.mark.parametrize("text", [None, "", "frequency onoise\n1e6 1e-7\n1e7 1e-7\n",
                                  "frequency referred\n1e6 1e-7\n1e7\n", "frequency referred\n1e6 1e-7\n1e7 nan\n",
                                  "frequency referred\n1e7 1e-7\n1e6 1e-7\n", "frequency referred\n1e6 1e-7\n"])
def test_bad_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunError):
        blocks.read_spectrum(path)


def test_noise_deck_opens_the_probe_for_noise():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SOPLAR_CORE": "extracted"}
    lines = blocks.noise_deck(env).splitlines()
    first_noise = next(index for index, line in enumerate(lines) if line.startswith("noise "))
    assert lines.index("alter iprobe acmag=0") < first_noise
    assert "noise v(xrx.xcore.xst_left,xrx.xcore.xst_right) vsrc dec 20 1e+06 1e+09 1" in lines


def test_noise_deck_names_the_schematic_core_by_path():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SOPLAR_CORE": "schematic"}
    lines = blocks.noise_deck(env).splitlines()
    assert "noise v(xrx.xcore.xst.left,xrx.xcore.xst.right) vsrc dec 20 1e+06 1e+09 1" in lines
    assert any(line.endswith('cells/soplar_st.spice"') for line in lines)


# release in the reflection bench

def reflection_wave(highs, falls_through, step=0.05e-9):
    """Output high over each (rise, fall) span; the Schmitt input falls at 80 mV/ns through
    70 mV at each given time."""
    time, output, diff = [], [], []
    for index in range(int(560e-9 / step)):
        when = index * step
        time.append(when)
        output.append(1.2 if any(rise <= when < fall for rise, fall in highs) else 0.0)
        level = -0.1
        for crossing in falls_through:
            if crossing - 3e-9 <= when < crossing + 3e-9:
                level = 70e-3 - 80e6 * (when - crossing)
        diff.append(level)
    return {"time": time, "rx_out": output, "diff": diff}


EDGES = (300e-9, 325e-9, 350e-9, 400e-9, 450e-9, 475e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_release_is_the_latest_and_lag_the_least(order):
    # every pulse caught; releases of 26 and 27 ns and lags of 2.5 and 3 ns, in either order
    lags = [2.5e-9, 3e-9, 2.5e-9, 3e-9, 2.5e-9, 3e-9][::order]
    releases = [26e-9, 27e-9, 26e-9, 27e-9, 26e-9, 27e-9][::order]
    highs = [(edge + lag, edge + release) for edge, lag, release in zip(EDGES, lags, releases)]
    highs[-1] = (EDGES[-1] + lags[-1], EDGES[-1] + 5e-9)
    wave = reflection_wave(highs, [edge + release - 3e-9 for edge, release in zip(EDGES, releases)])
    found = blocks.release_timing(wave, EDGES, 8e-9, 0.6, 70e-3)
    assert found["missed"] == 0
    assert found["release"] == pytest.approx(27e-9, abs=0.06e-9)
    assert found["rise_lag"] == pytest.approx(2.5e-9, abs=0.06e-9)
    assert found["release_slew"] == pytest.approx(80e6, rel=1e-3)


def test_release_without_a_fall_through_the_lower_threshold_fails():
    highs = [(edge + 3e-9, edge + 20e-9) for edge in EDGES]
    wave = reflection_wave(highs, [])
    with pytest.raises(RunError):
        blocks.release_timing(wave, EDGES, 8e-9, 0.6, 70e-3)


def test_reflection_run_without_a_caught_pair_fails():
    wave = reflection_wave([], [])
    with pytest.raises(RunError):
        blocks.release_timing(wave, EDGES, 8e-9, 0.6, 70e-3)


def test_reflection_deck_keeps_the_bench_circuit(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/reflection.sp").write_text(
        "title\n.include cells/soplar.spice\nvsup src_set 0 dc {vdd}\nxmid a far rx_mid b far 0 soplar\n"
        ".control\nsave v(rx_mid)\ntran 50p 560n 0 200p\nwrdata reflection.dat rx_out\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    monkeypatch.setattr("soplar.spice.ROOT", tmp_path)
    lines = blocks.reflection_deck({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}).splitlines()
    assert f'.include "{tmp_path / "cells/soplar.spice"}"' in lines
    assert "xmid a far rx_mid b far 0 soplar" in lines and "tran 50p 560n 0 200p" in lines
    assert "let diff = v(xmid.xrx.xcore.outp) - v(xmid.xrx.xcore.outn)" in lines


def test_reflection_deck_without_a_transient_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/reflection.sp").write_text("title\nxmid a far rx_mid b far 0 soplar\n.end\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(RunError):
        blocks.reflection_deck({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"})


# threshold spread on mismatch samples

class Pulse:
    """A threshold run that fires once at or above the sample's threshold."""
    threshold = 15.4e-3
    count = 1

    def __init__(self, env, dip, name):
        self.dip, self.depth = dip, dip * 0.996
        self.pulses = self.count if dip >= self.threshold else 0


@pytest.mark.parametrize("threshold", [12.1e-3, 15.4e-3, 18.9e-3])
def test_near_search_widens_either_way(monkeypatch, threshold):
    monkeypatch.setattr(Pulse, "threshold", threshold)
    monkeypatch.setattr(thresholds, "Response", Pulse)
    found, runs = thresholds.search_near({}, 15.5e-3, "s1_")
    assert threshold <= found.dip <= threshold + thresholds.RESOLUTION_V
    assert runs <= 8


def test_near_search_with_two_pulses_fails(monkeypatch):
    monkeypatch.setattr(Pulse, "count", 2)
    monkeypatch.setattr(thresholds, "Response", Pulse)
    with pytest.raises(RunError):
        thresholds.search_near({}, 15.5e-3, "s1_")


def test_spreads_keep_model_and_transistors_apart(monkeypatch):
    nominal = Pulse({}, 15.5e-3, "nominal")
    shifts = {1: -1e-3, 2: 1e-3, 3: 0.0}
    depths = {1: 14e-3, 2: 18e-3, 3: 16e-3}
    monkeypatch.setattr(thresholds, "search", lambda env: (nominal, nominal, 10))
    monkeypatch.setattr(thresholds, "chain_gain", lambda low: 7.4)
    monkeypatch.setattr(blocks, "sample_environment", lambda env, seed: {"seed": seed})
    monkeypatch.setattr(blocks, "offset_shift", lambda sample, gain, seed: shifts[sample["seed"]])
    monkeypatch.setattr(thresholds, "search_near",
                        lambda sample, start, tag: (type("Run", (), {"depth": depths[sample["seed"]]}), 5))
    found = mismatch.spreads({}, seeds=(1, 2, 3))
    assert found["model_sigma_mv"] == pytest.approx(1.0)
    assert found["transistor_sigma_mv"] == pytest.approx(2.0)
    assert found["transistor_runs"] == 25
    assert found["correlation"] == pytest.approx(1.0)


@pytest.mark.parametrize("model_mv, transistor_mv, error", [(0.6, 0.8, 25.0), (0.8, 0.6, 33.3333)])
def test_sigma_error_is_relative_to_the_transistors(monkeypatch, capsys, model_mv, transistor_mv, error):
    monkeypatch.setattr(mismatch, "environment", lambda: {})
    monkeypatch.setattr(mismatch, "spreads", lambda env: {"model_sigma_mv": model_mv, "transistor_sigma_mv": transistor_mv})
    assert mismatch.main() == 0
    assert f"error_pct = {error:g}\n" in capsys.readouterr().out


def test_sigma_without_transistor_spread_fails(monkeypatch, capsys):
    monkeypatch.setattr(mismatch, "environment", lambda: {})
    monkeypatch.setattr(mismatch, "spreads", lambda env: {"model_sigma_mv": 0.7, "transistor_sigma_mv": 0.0})
    assert mismatch.main() == 1
    assert "mismatch error" in capsys.readouterr().err
