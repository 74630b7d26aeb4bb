"""Link model of the receiver: the bit error rate of 20 Mb/s Manchester pulses from the eye
margin at the pin, and the least error-free amplitude, with parameters from block runs at the
same corner (soplar/blocks.py).

Voltages are in volts, referred to the receiver's supply pin unless named otherwise."""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

BIT_RATE = 20e6
PULSES_PER_BIT = 2          # a repeated Manchester bit carries a boundary and a mid-bit pulse
OFFSET_SIGMAS = 3           # the untrimmed offset of a receiver at the edge of the spread
BURST_BITS = 40             # preamble and 32 data bits
BURST_ERROR_FREE = 0.5      # a burst counts as error-free while its error probability is below this
SPECIFIED_AMPLITUDE = 40e-3

AMPLITUDE_START = 20e-3
AMPLITUDE_STEP = 1e-3
AMPLITUDE_WIDENINGS = 125


@dataclass
class Parameters:
    chain_gain: float       # Schmitt trigger input per volt at the pin, lone 3 ns pulse (V/V)
    retention: float        # weakest frame pulse's chain response against a lone pulse's
    utp_pin: float          # least lone pulse that fires the receiver (V)
    ltp_pin: float          # level at the pin below which the trigger re-arms (V)
    hysteresis: float       # Schmitt trigger's static hysteresis at its own input (V)
    offset_sigma: float     # spread of the pin-referred threshold over mismatch samples (V)
    noise: float            # pin-referred rms noise, estimated from .noise (V)
    noise_band: float       # upper edge of the noise band (Hz)


# signal path

def schmitt_pulse_v(amplitude_v, p):
    return amplitude_v * p.chain_gain


def hysteresis_pin_v(p):
    return p.hysteresis / p.chain_gain


def untrimmed_offset_v(p):
    return OFFSET_SIGMAS * p.offset_sigma


# margins

def eye_margin_v(amplitude_v, p, offset_v):
    return amplitude_v * p.retention - p.utp_pin - offset_v


def false_pulse_margin_v(p, offset_v):
    return p.utp_pin - offset_v


def rearm_margin_v(p, offset_v):
    return p.ltp_pin - offset_v


# error rates, as log10 of a probability

def log10_tail(margin_v, noise_v):
    """Gaussian tail Q(margin / noise). Past 30 sigma erfc loses its digits, so the
    asymptotic series takes over."""
    x = margin_v / noise_v
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x ** 2 + 3 / x ** 4)) / math.log(10)


def log10_sum(*terms):
    top = max(terms)
    return top + math.log10(sum(10 ** (term - top) for term in terms))


def noise_looks_per_bit(p):
    """Independent noise samples in one bit time, at twice the band's upper edge."""
    return 2 * p.noise_band / BIT_RATE


def log10_missed_pulse(amplitude_v, p, offset_v):
    return log10_tail(eye_margin_v(amplitude_v, p, offset_v), p.noise)


def log10_false_pulse(p, offset_v):
    return log10_tail(false_pulse_margin_v(p, offset_v), p.noise)


def log10_stuck(p, offset_v):
    return log10_tail(rearm_margin_v(p, offset_v), p.noise)


def log10_ber(amplitude_v, p, offset_v=None):
    """Per bit: a missed or stuck pulse on either of its pulses, or a false pulse anywhere in it."""
    if offset_v is None:
        offset_v = untrimmed_offset_v(p)
    return log10_sum(math.log10(PULSES_PER_BIT) + log10_missed_pulse(amplitude_v, p, offset_v),
                     math.log10(PULSES_PER_BIT) + log10_stuck(p, offset_v),
                     math.log10(noise_looks_per_bit(p)) + log10_false_pulse(p, offset_v))


def burst_error_free(amplitude_v, p, offset_v=0.0):
    """The simulated burst has the nominal circuit, so its offset is the systematic one that
    the thresholds already hold."""
    log10_bit = log10_ber(amplitude_v, p, offset_v)
    burst = -math.expm1(BURST_BITS * math.log1p(-min(10 ** log10_bit, 1 - 1e-16)))
    return burst < BURST_ERROR_FREE


def least_passing(passes, start, bracket, resolution, widenings):
    """Least level that passes, to the resolution. passes(level) returns the level that was
    reached and whether it passed. The bracket starts about the start level and widens while
    both ends agree."""
    low, low_ok = passes(start - bracket)
    high, high_ok = passes(start + bracket)
    for _ in range(widenings):
        if low_ok and high_ok:
            high = low
            low, low_ok = passes(high - 2 * bracket)
        elif not low_ok and not high_ok:
            low = high
            high, high_ok = passes(low + 2 * bracket)
        else:
            break
    if low_ok or not high_ok:
        raise ValueError(f"no bracket after {widenings} widenings from {start * 1e3:.1f} mV")
    while high - low > resolution:
        level, ok = passes((high + low) / 2)
        if ok:
            high = level
        else:
            low = level
    return high


def least_error_free_amplitude(p):
    """The transistors' 1 mV bisection, run on the model between 0 and 1 V."""
    def passes(amplitude_v):
        if amplitude_v <= 0:
            raise ValueError("the model is error-free at any amplitude")
        if amplitude_v > 1.0:
            raise ValueError("the model has errors at any amplitude")
        return amplitude_v, burst_error_free(amplitude_v, p)

    return least_passing(passes, AMPLITUDE_START, 4 * AMPLITUDE_STEP, AMPLITUDE_STEP, AMPLITUDE_WIDENINGS)


def figures(p):
    offset = untrimmed_offset_v(p)
    return {"ber_log10": log10_ber(SPECIFIED_AMPLITUDE, p),
            "eye_margin_mv": eye_margin_v(SPECIFIED_AMPLITUDE, p, offset) * 1e3,
            "schmitt_pulse_mv": schmitt_pulse_v(SPECIFIED_AMPLITUDE, p) * 1e3,
            "utp_pin_mv": p.utp_pin * 1e3,
            "ltp_pin_mv": p.ltp_pin * 1e3,
            "hysteresis_pin_mv": hysteresis_pin_v(p) * 1e3,
            "offset_sigma_mv": p.offset_sigma * 1e3,
            "noise_pin_mv": p.noise * 1e3,
            "chain_gain": p.chain_gain,
            "retention": p.retention,
            "min_amp_model_mv": least_error_free_amplitude(p) * 1e3}


def parameters_at_corner(env, samples=True, attenuator=None):
    """Every parameter from block runs at this corner."""
    from soplar import amplitude, blocks, thresholds

    low, high, _ = thresholds.search(env)
    found = thresholds.figures(env, low, high)
    chain_gain = found["chain_gain"]
    retention, pulses, depth = blocks.retention(env, chain_gain, found["utp_pin_mv"] * 1e-3,
                                                attenuator or amplitude.Attenuator(env))
    noise, resistors = blocks.receiver_noise(env)
    if samples:
        shifts, offset_sigma = blocks.offset_samples(env, chain_gain)
    else:
        shifts, offset_sigma = [], 0.0
    p = Parameters(chain_gain=chain_gain,
                   retention=retention,
                   utp_pin=found["utp_pin_mv"] * 1e-3,
                   ltp_pin=found["ltp_pin_mv"] * 1e-3,
                   hysteresis=(found["st_utp_mv"] - found["st_ltp_mv"]) * 1e-3,
                   offset_sigma=offset_sigma,
                   noise=noise / chain_gain,
                   noise_band=blocks.NOISE_BAND_HZ[1])
    notes = {"retention_pulses": pulses,
             "retention_depth_mv": depth * 1e3,
             "noise_schmitt_mv": noise * 1e3,
             "noise_rhigh_uv": resistors["rhigh"] * 1e6,
             "noise_rppd_uv": resistors["rppd"] * 1e6,
             "offset_samples": len(shifts)}
    return p, notes


def write_parameters(folder, p, notes):
    Path(folder, "parameters.json").write_text(json.dumps({"parameters": asdict(p), "notes": notes}, indent=1) + "\n")


def read_parameters(path):
    try:
        record = json.loads(Path(path).read_text())
        return Parameters(**record["parameters"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no model parameters ({error})") from None


def main(argv=None):
    from soplar import measure
    from soplar.spice import RunError, environment

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from", dest="source", help="parameters.json of an earlier run, in place of block runs")
    args = parser.parse_args(argv)
    try:
        if args.source:
            p, notes = read_parameters(args.source), {}
        else:
            env = environment()
            p, notes = parameters_at_corner(env)
            write_parameters(env["SIGNOFF_DIR"], p, notes)
        found = figures(p)
    except (RunError, measure.WaveformError, ValueError) as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    for name, value in {**found, **notes}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
