"""Link model of the receiver: the bit and frame error rates of 20 Mb/s Manchester pulses from
the eye margin at the pin and from the release before the next pulse, and the least error-free
amplitude, over a record of parameters that soplar/corner.py gathers from block runs.

Voltages are in volts, referred to the receiver's supply pin unless named otherwise."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from soplar.bracket import least_passing

BIT_RATE = 20e6
HALF_BIT_S = 0.5 / BIT_RATE
PULSES_PER_BIT = 2          # a repeated Manchester bit carries a boundary and a mid-bit pulse
OFFSET_SIGMAS = 3           # the untrimmed offset of a receiver at the edge of the spread
FRAME_BITS = 40             # preamble and 32 data bits
CRC_FRAME_BITS = 56         # the same with a CRC-16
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
    noise: float            # pin-referred rms noise, Schmitt trigger's pair included (V)
    noise_band: float       # upper edge of the noise band (Hz)
    release: float          # latest output fall after a pulse's edge, before the next rise (s)
    rise_lag: float         # least delay from an edge to the output's rise in the same run (s)
    release_slew: float     # fall rate of the trigger's input through its lower threshold there (V/s)

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameter {field.name} is not a finite number: {value!r}")
        for name in ("chain_gain", "noise", "noise_band", "release_slew"):
            if getattr(self, name) <= 0:
                raise ValueError(f"parameter {name} must be positive: {getattr(self, name)!r}")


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


def timing_margin_s(p):
    """A pulse half a bit after another is lost when the output is still high from the first
    (or from its reflection) at the moment the second would raise it:
    margin = half bit + rise lag - release."""
    return HALF_BIT_S + p.rise_lag - p.release


def timing_sigma_s(p):
    """Noise at the trigger's input over its input's fall rate at the release crossing."""
    return p.noise * p.chain_gain / p.release_slew


# error rates, as log10 of a probability

def log10_tail(margin, noise):
    """Gaussian tail Q(margin / noise). Past 30 sigma erfc loses its digits, so the
    asymptotic series takes over."""
    x = margin / noise
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x ** 2 + 3 / x ** 4)) / math.log(10)


def log10_sum(*terms):
    """A sum of probabilities, clamped at 1, since the terms are union bounds."""
    top = max(terms)
    return min(0.0, top + math.log10(sum(10 ** (term - top) for term in terms)))


def noise_looks_per_bit(p):
    """Independent noise samples in one bit time, at twice the band's upper edge."""
    return 2 * p.noise_band / BIT_RATE


def log10_missed_pulse(amplitude_v, p, offset_v):
    return log10_tail(eye_margin_v(amplitude_v, p, offset_v), p.noise)


def log10_false_pulse(p, offset_v):
    return log10_tail(false_pulse_margin_v(p, offset_v), p.noise)


def log10_stuck(p, offset_v):
    return log10_tail(rearm_margin_v(p, offset_v), p.noise)


def log10_late(p):
    return log10_tail(timing_margin_s(p), timing_sigma_s(p))


def eye_terms(amplitude_v, p, offset_v):
    per_pulse = math.log10(PULSES_PER_BIT)
    return [per_pulse + log10_missed_pulse(amplitude_v, p, offset_v),
            per_pulse + log10_stuck(p, offset_v),
            math.log10(noise_looks_per_bit(p)) + log10_false_pulse(p, offset_v)]


def log10_timing(p):
    """Per bit: either pulse of a repeated bit meets the output still high."""
    return log10_sum(math.log10(PULSES_PER_BIT) + log10_late(p))


def log10_ber_eye(amplitude_v, p, offset_v=None):
    """Per bit: a missed or stuck pulse on either of its pulses, or a false pulse anywhere in it."""
    if offset_v is None:
        offset_v = untrimmed_offset_v(p)
    return log10_sum(*eye_terms(amplitude_v, p, offset_v))


def log10_ber(amplitude_v, p, offset_v=None):
    if offset_v is None:
        offset_v = untrimmed_offset_v(p)
    return log10_sum(*eye_terms(amplitude_v, p, offset_v), log10_timing(p))


def log10_frame_error(log10_bit, bits):
    """A frame fails on its first error, since a lost boundary pulse inverts every bit after
    it: 1 - (1 - ber)^bits. Below 1e-300 the rate no longer fits a float, and bits * ber is
    exact to the digits printed."""
    if log10_bit < -300:
        return log10_bit + math.log10(bits)
    rate = 10 ** log10_bit
    if rate >= 1:
        return 0.0
    return math.log10(-math.expm1(bits * math.log1p(-rate)))


def burst_error_free(amplitude_v, p, offset_v=0.0):
    """The simulated burst has the nominal circuit, so its offset is the systematic one that
    the thresholds already hold. It is received at the source end, where no reflection holds
    the output high, so the eye terms alone apply."""
    return log10_frame_error(log10_ber_eye(amplitude_v, p, offset_v), FRAME_BITS) < math.log10(BURST_ERROR_FREE)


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
    bit = log10_ber(SPECIFIED_AMPLITUDE, p)
    return {"ber_log10": bit,
            "ber_eye_log10": log10_ber_eye(SPECIFIED_AMPLITUDE, p),
            "timing_log10": log10_timing(p),
            "fer_log10": log10_frame_error(bit, CRC_FRAME_BITS),
            "fer40_log10": log10_frame_error(bit, FRAME_BITS),
            "eye_margin_mv": eye_margin_v(SPECIFIED_AMPLITUDE, p, offset) * 1e3,
            "timing_margin_ns": timing_margin_s(p) * 1e9,
            "timing_sigma_ns": timing_sigma_s(p) * 1e9,
            "release_ns": p.release * 1e9,
            "rise_lag_ns": p.rise_lag * 1e9,
            "schmitt_pulse_mv": schmitt_pulse_v(SPECIFIED_AMPLITUDE, p) * 1e3,
            "utp_pin_mv": p.utp_pin * 1e3,
            "ltp_pin_mv": p.ltp_pin * 1e3,
            "hysteresis_pin_mv": hysteresis_pin_v(p) * 1e3,
            "offset_sigma_mv": p.offset_sigma * 1e3,
            "noise_pin_mv": p.noise * 1e3,
            "chain_gain": p.chain_gain,
            "retention": p.retention,
            "min_amp_model_mv": least_error_free_amplitude(p) * 1e3}


def write_parameters(folder, p, notes):
    Path(folder, "parameters.json").write_text(json.dumps({"parameters": asdict(p), "notes": notes}, indent=1) + "\n")


def read_parameters(path):
    try:
        record = json.loads(Path(path).read_text())
        return Parameters(**record["parameters"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no model parameters ({error})") from None
