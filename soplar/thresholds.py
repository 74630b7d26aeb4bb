"""Pin-referred thresholds of the receiver: the least trapezoidal test pulse at the pin (1 ns
edges, 2 ns flat top), fed through the pin's source impedance, that gives exactly one output
pulse, found by bisection. The transmitter's own pulse is narrower at some corners and needs a
deeper dip."""

import sys
from pathlib import Path

from soplar import measure
from soplar.bracket import least_passing
from soplar.spice import RunError, environment, preamble, printed, simulate

PIN_SOURCE_OHM = 7.1
PULSE_AT_S = 100e-9
EDGE_S = 1e-9
FLAT_S = 2e-9
LISTEN_S = 50e-9

QUIET_V = 2e-3
FIRST_HIGH_V = 48e-3
LARGEST_V = 96e-3
RESOLUTION_V = 0.25e-3

NEAR_BRACKET_V = 1e-3
NEAR_WIDENINGS = 6


# the receiver fed from src through the pin's source impedance, with its output buffer
RECEIVER = [f"rsrc src pin {PIN_SOURCE_OHM}",
            "ibn pin ib dc 10u",
            "rbn pin ib 20meg",
            "xrx ib rx_out pin 0 soplar_rx",
            "xbuf rx_buf rx_out pin 0 sg13g2_buf_1",
            "cbuf rx_buf 0 5f"]


def deck(env, dip, name):
    start = PULSE_AT_S * 1e9
    edge = EDGE_S * 1e9
    flat = FLAT_S * 1e9
    stop = (PULSE_AT_S + LISTEN_S) * 1e9
    lines = preamble(env, f"single pin pulse of {dip * 1e3:.3f} mV",
                     ["cells/soplar_rx.spice"])
    # the bisection steps by 0.25 mV, so this deck keeps a tighter tolerance than the others
    lines += [".options reltol=1e-4",
              f".param dip={dip:.6f}",
              f"vsrc src 0 pwl(0 {{vdd}} {start}n {{vdd}} {start + edge}n {{vdd-dip}} "
              f"{start + edge + flat}n {{vdd-dip}} {start + 2 * edge + flat}n {{vdd}})",
              *RECEIVER,
              ".control",
              "save v(pin) v(rx_out) v(xrx.xcore.outp) v(xrx.xcore.outn)",
              f"tran 50p {stop:.0f}n 0 50p",
              "set wr_singlescale",
              "set wr_vecnames",
              "let pin = v(pin)",
              "let rx_out = v(rx_out)",
              "let diff = v(xrx.xcore.outp) - v(xrx.xcore.outn)",
              "let common = (v(xrx.xcore.outp) + v(xrx.xcore.outn)) / 2",
              f"wrdata {name}.dat pin rx_out diff common",
              "echo done = 1",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


class Response:
    """One run: pin depth, output pulses after the dip, and the Schmitt trigger's input."""

    def __init__(self, env, dip, name):
        log = simulate(env, deck(env, dip, name), name)
        printed(log, "done", name)
        wave = measure.read_waveform(Path(env["SIGNOFF_DIR"]) / f"{name}.dat", ["pin", "rx_out", "diff", "common"])
        time, pin, output, diff = wave["time"], wave["pin"], wave["rx_out"], wave["diff"]
        threshold = float(env["SIGNOFF_VDD"]) / 2
        idle = [index for index, when in enumerate(time) if PULSE_AT_S - 50e-9 <= when < PULSE_AT_S]
        after = [index for index, when in enumerate(time) if when >= PULSE_AT_S]
        if not idle or not after:
            raise RunError(f"{name}: the waveform does not cover the pulse")
        if max(output[index] for index in idle) > threshold:
            raise RunError(f"{name}: the receiver output is not low before the pulse")
        self.dip = dip
        self.pin_idle = sum(pin[index] for index in idle) / len(idle)
        self.depth = self.pin_idle - min(pin[index] for index in after)
        self.diff_idle = sum(diff[index] for index in idle) / len(idle)
        self.common = sum(wave["common"][index] for index in idle) / len(idle)
        self.diff_peak = max(diff[index] for index in after)
        start = PULSE_AT_S - 1e-9
        self.rises = [edge for edge in measure.crossings(time, output, threshold, +1) if edge >= start]
        if self.rises and output[-1] > threshold:
            raise RunError(f"{name}: the receiver output is still high at the end of the run")

    @property
    def pulses(self):
        return len(self.rises)


def search(env):
    """Bisection between a dip that gives no output pulse and one that gives exactly one."""
    runs = []

    def run(dip):
        response = Response(env, dip, f"dip_{len(runs)}")
        runs.append(response)
        return response

    quiet = run(QUIET_V)
    if quiet.pulses:
        raise RunError(f"the receiver fires on a {QUIET_V * 1e3:.1f} mV pulse")
    low = quiet
    high = run(FIRST_HIGH_V)
    if not high.pulses:
        low = high
        high = run(LARGEST_V)
        if not high.pulses:
            raise RunError(f"no output pulse up to {LARGEST_V * 1e3:.0f} mV")
    while high.dip - low.dip > RESOLUTION_V:
        middle = run((high.dip + low.dip) / 2)
        if middle.pulses:
            high = middle
        else:
            low = middle
    if high.pulses != 1:
        raise RunError(f"{high.pulses} output pulses at the threshold ({high.dip * 1e3:.2f} mV)")
    return low, high, len(runs)


def search_near(env, start, tag):
    """The same bisection from a bracket about a known dip, such as the nominal threshold
    when a mismatch sample is searched. Returns the least firing run and the run count."""
    runs = {}

    def fires(dip):
        response = Response(env, dip, f"{tag}dip_{len(runs)}")
        runs[dip] = response
        return dip, response.pulses > 0

    try:
        least = least_passing(fires, start, NEAR_BRACKET_V, RESOLUTION_V, NEAR_WIDENINGS)
    except ValueError as error:
        raise RunError(f"{tag}: {error}") from None
    high = runs[least]
    if high.pulses != 1:
        raise RunError(f"{tag}: {high.pulses} output pulses at the threshold ({high.dip * 1e3:.2f} mV)")
    return high, len(runs)


def chain_gain(low):
    """Schmitt trigger input per volt at the pin, from the largest run that did not fire,
    where the trigger's kickback is absent."""
    gain = (low.diff_peak - low.diff_idle) / low.depth
    if gain <= 0:
        raise RunError("the chain gives no signal at the Schmitt trigger's input")
    return gain


TRIANGLE_S = (1e-6, 3e-6, 5e-6)
TRIANGLE_V = 0.5
SOURCE_OHM = 9e3


def schmitt_deck(env, common, triangle=TRIANGLE_S):
    """The Schmitt trigger alone, fed a slow differential triangle about the receiver's idle
    level through the pair's output resistance, for its static thresholds."""
    start, peak, end = (time * 1e9 for time in triangle)
    half = TRIANGLE_V / 2
    half_vdd = float(env["SIGNOFF_VDD"]) / 2
    # the drawn core is one extracted cell, so the trigger alone is its schematic
    lines = preamble(env, "static thresholds of the schmitt trigger", ["cells/soplar_st.spice"])
    lines += ["vsup vdd 0 dc {vdd}",
              "ibn vdd ib dc 10u",
              "xbias ib nb_ext nb_st pb_ext vdd 0 soplar_bias",
              f"vp sp 0 pwl(0 {common:.4f} {start:.0f}n {common:.4f} {peak:.0f}n {common + half:.4f} {end:.0f}n {common:.4f})",
              f"vn sn 0 pwl(0 {common:.4f} {start:.0f}n {common:.4f} {peak:.0f}n {common - half:.4f} {end:.0f}n {common:.4f})",
              f"rp sp inp {SOURCE_OHM:.0f}",
              f"rn sn inn {SOURCE_OHM:.0f}",
              "xst inp inn nb_st out vdd 0 soplar_st",
              "xbuf buffered out vdd 0 sg13g2_buf_1",
              ".control",
              "save v(sp) v(sn) v(out)",
              f"tran 1n {end:.0f}n",
              "let drive = v(sp) - v(sn)",
              f"meas tran st_utp find drive when v(out)={half_vdd:.4f} rise=1",
              f"meas tran st_ltp find drive when v(out)={half_vdd:.4f} fall=1",
              "print st_utp st_ltp",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def figures(env, low, high):
    """The threshold is the pin depth of the least firing run. The lower threshold is the
    Schmitt trigger's static one over the chain gain."""
    gain = chain_gain(low)
    log = simulate(env, schmitt_deck(env, high.common), "schmitt")
    st_utp, st_ltp = printed(log, "st_utp", "schmitt"), printed(log, "st_ltp", "schmitt")
    return {"utp_pin_mv": high.depth * 1e3,
            "ltp_pin_mv": (st_ltp - high.diff_idle) / gain * 1e3,
            "chain_gain": gain,
            "st_utp_mv": st_utp * 1e3,
            "st_ltp_mv": st_ltp * 1e3,
            "st_idle_mv": high.diff_idle * 1e3}


def main():
    try:
        env = environment()
        low, high, count = search(env)
        found = figures(env, low, high)
    except (RunError, measure.WaveformError) as error:
        print(f"thresholds error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"runs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
