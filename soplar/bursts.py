"""Burst runs at a set pulse amplitude: the far transmitter through the ladder to a receiving
node at the source end, with or without the decoder, and the attenuator that sets the depth."""

from pathlib import Path

from soplar import measure
from soplar.spice import ROOT, RunError, preamble, printed, simulate

CALIBRATION_OHM = (1e-3, 200.0)
PREAMBLE_STOP_S = 700e-9
BURST_STOP_S = 2400e-9


def deck(env, ratt, decode, stop_s, data_name):
    includes = ["cells/soplar_rx.spice", "benches/ladder.spice",
                "benches/burst.spice", "build/stim/link20.spice"]
    lines = preamble(env, f"amplitude run, ratt {ratt:.3f} ohm", includes)
    lines += [f".param ratt={ratt:.4f}",
              "vsup src_set 0 dc {vdd}"]
    if decode:
        lines += [f'.include "{ROOT / "benches/decoder.spice"}"',
                  f'.model dec d_cosim simulation="ivlng" sim_args=["{ROOT / "build/rtl/soplar_dec.vvp"}"] delay=1e-12',
                  "xdec rx_buf data valid locked miss frame_done frame_good soplar_bench_dec"]
    if decode:
        saved = "v(pin) v(data) v(valid) v(miss) v(locked) v(rx_near) v(frame_done) v(frame_good)"
    elif data_name:
        saved = "v(pin) v(xrx.xcore.outp) v(xrx.xcore.outn) v(rx_near)"
    else:
        saved = "v(pin)"
    lines += [".control",
              f"save {saved}",
              f"tran 50p {stop_s * 1e9:.0f}n 0 50p",
              "meas tran cal_idle avg v(pin) from=150n to=220n",
              f"meas tran cal_low min v(pin) from=220n to={stop_s * 1e9:.0f}n",
              "let depth_v = cal_idle - cal_low",
              "print depth_v"]
    if decode:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  "let data = v(data)", "let valid = v(valid)", "let miss = v(miss)", "let locked = v(locked)",
                  "let rx_out = v(rx_near)", "let frame_done = v(frame_done)", "let frame_good = v(frame_good)",
                  f"wrdata {data_name} data valid miss locked rx_out frame_done frame_good"]
    elif data_name:
        # the pin, the Schmitt trigger's input and the receiver output, without the decoder
        lines += ["set wr_singlescale", "set wr_vecnames",
                  "let pin = v(pin)", "let diff = v(xrx.xcore.outp) - v(xrx.xcore.outn)", "let rx_out = v(rx_near)",
                  f"wrdata {data_name} pin diff rx_out"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_depth(env, text, name):
    return printed(simulate(env, text, name), "depth_v", name)


class Attenuator:
    """Pin depth against the far sink's series resistance, depth = k / (r0 + ratt). Two short
    runs without the decoder fit r0; k follows the latest run, so that a burst's deepest dip,
    which overlapping pulses make a little deeper than a lone pulse, steers the next one."""

    def __init__(self, env):
        points = [(ratt, pin_depth(env, deck(env, ratt, False, 320e-9, None), f"cal_{index}"))
                  for index, ratt in enumerate(CALIBRATION_OHM)]
        (ratt_a, depth_a), (ratt_b, depth_b) = points
        if abs(depth_a - depth_b) < 1e-6:
            raise RunError(f"the pin depth does not move with ratt: {points}")
        self.r0 = (depth_b * ratt_b - depth_a * ratt_a) / (depth_a - depth_b)
        self.record(ratt_b, depth_b)

    def record(self, ratt, depth):
        self.k = depth * (self.r0 + ratt)

    def refine(self, env, target):
        """One run without the decoder through the preamble and the first data bits, whose
        deepest dip, with the overlap of the first half-bit pulses, steers the first burst."""
        ratt = self.resistance(target)
        self.record(ratt, pin_depth(env, deck(env, ratt, False, PREAMBLE_STOP_S, None), "cal_frame"))

    def resistance(self, target):
        ratt = self.k / target - self.r0
        if ratt < 0:
            raise RunError(f"{target * 1e3:.1f} mV is above the transmitter's full amplitude")
        return ratt


def link_at(env, attenuator, target, tag, tolerance=None, tries=3):
    """Errors of a 32-bit burst at about the target depth; returns the deepest dip that the pin
    saw in the burst. With a tolerance, the burst is repeated (up to the given count) with the
    resistance refitted until its depth lies within the tolerance of the target."""
    for attempt in range(tries if tolerance else 1):
        ratt = attenuator.resistance(target)
        name = f"burst_{tag}_{attempt}"
        depth = pin_depth(env, deck(env, ratt, True, BURST_STOP_S, f"{name}.dat"), name)
        attenuator.record(ratt, depth)
        if tolerance is None or abs(depth - target) <= tolerance:
            break
    else:
        raise RunError(f"no burst came within {tolerance * 1e3:.1f} mV of {target * 1e3:.1f} mV in {tries} runs")
    errors = measure.frame_errors(Path(env["SIGNOFF_DIR"]) / f"{name}.dat", 20, float(env["SIGNOFF_VDD"]) / 2)
    return depth, errors["errors"]
