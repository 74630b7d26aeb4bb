import math

import pytest

from soplar import blocks, model
from soplar.spice import RunError


def parameters(**changes):
    values = dict(chain_gain=8.0, retention=0.8, utp_pin=15e-3, ltp_pin=9e-3, hysteresis=8e-3,
                  offset_sigma=1e-3, noise=0.5e-3, noise_band=1e9)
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
    missed = math.log10(2) + model.log10_tail(20e-3 * 0.8 - 18e-3, 0.5e-3)
    assert model.log10_ber(20e-3, p) == pytest.approx(missed, abs=0.01)

    # a low threshold: false pulses at idle, 100 looks a bit
    low = parameters(utp_pin=6e-3, ltp_pin=12e-3)
    false = 2 + model.log10_tail(3e-3, 0.5e-3)
    assert model.log10_ber(40e-3, low) == pytest.approx(false, abs=0.01)


def test_more_offset_or_noise_raises_the_rate():
    base = model.log10_ber(30e-3, parameters())
    assert model.log10_ber(30e-3, parameters(offset_sigma=2e-3)) > base
    assert model.log10_ber(30e-3, parameters(noise=1e-3)) > base
    assert model.log10_ber(30e-3, parameters(retention=0.7)) > base


# least error-free amplitude

def test_least_amplitude_lies_above_threshold_over_retention():
    p = parameters(noise=1e-6)
    least = model.least_error_free_amplitude(p)
    assert 15e-3 / 0.8 <= least <= 15e-3 / 0.8 + model.AMPLITUDE_STEP


def test_least_amplitude_follows_the_threshold():
    low = model.least_error_free_amplitude(parameters(utp_pin=10e-3))
    high = model.least_error_free_amplitude(parameters(utp_pin=30e-3))
    assert high - low == pytest.approx(20e-3 / 0.8, abs=2 * model.AMPLITUDE_STEP)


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


def test_model_command_fails_on_missing_parameters(tmp_path, capsys):
    assert model.main(["--from", str(tmp_path / "none.json")]) == 1
    assert "model error" in capsys.readouterr().err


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


def test_resistor_paths(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt soplar_ext in nbias pbias outp outn vdd vss\n"
                       "X7 main gate vss rhigh l=33u w=0.5u b=0\n"
                       "X17 a outp vss rppd l=20u w=0.5u b=0\n"
                       "X3 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"
                       ".subckt soplar_bias ibias nb_ext nb_st pb_ext vdd vss\n"
                       "xrt sdeg vss vss rhigh w=1u l=9u\n.ends\n"
                       ".subckt other a b\nxr a b vss rppd w=1u l=1u\n.ends\n")
    paths = blocks.resistor_paths(netlist)
    assert paths == {"rhigh": ["xrx.xcore.xext.x7", "xrx.xbias.xrt"], "rppd": ["xrx.xcore.xext.x17"]}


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
