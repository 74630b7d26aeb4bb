"""Block runs that give the link model its parameters at one corner: the thresholds search, the
retention of the frame's pulses through the chain, .noise of the receiver, and fixed-seed
mismatch samples of the receiver's idle level and the Schmitt trigger's threshold."""

import math
import re
import statistics
from pathlib import Path

from soplar import amplitude, measure, thresholds
from soplar.spice import RunError, preamble, printed, simulate

# retention run: the preamble and the first data bits, below the receiver's threshold
RETENTION_SHARE = 0.7
FRAME_START_S = 220e-9
PULSE_WINDOW_S = (-2e-9, 15e-9)

# noise band of the receiver
NOISE_BAND_HZ = (1e6, 1e9)
NOISE_POINTS_PER_DECADE = 20

# mismatch samples
OFFSET_SEEDS = tuple(range(101, 117))
# a quarter of the thresholds bench's triangle: the trigger's lag then shifts every sample's
# threshold alike, by about 2 mV at its input, and leaves the spread
SAMPLE_TRIANGLE_S = (0.25e-6, 0.75e-6, 1.25e-6)
IDLE_FROM_S, IDLE_TO_S = 60e-9, 120e-9

RESISTOR_MODELS = ("rhigh", "rppd")
SUBCIRCUIT_PATH = {"soplar_core": "xrx.xcore", "soplar_ext": "xrx.xcore.xext", "soplar_st": "xrx.xcore.xst",
                   "soplar_ls": "xrx.xls", "soplar_bias": "xrx.xbias"}


def retention(env, chain_gain, utp_pin, attenuator):
    """Least chain response of the frame's pulses, from the far transmitter through the
    ladder, per volt of the burst's deepest dip and per unit of the lone pulse's chain gain."""
    ratt = attenuator.resistance(RETENTION_SHARE * utp_pin)
    simulate(env, amplitude.deck(env, ratt, False, amplitude.PREAMBLE_STOP_S, "retention.dat"), "retention")
    wave = measure.read_waveform(Path(env["SIGNOFF_DIR"]) / "retention.dat", ["pin", "diff", "rx_out"])
    found = frame_retention(wave, chain_gain, float(env["SIGNOFF_VDD"]) / 2)
    attenuator.record(ratt, found[2])
    return found


def frame_retention(wave, chain_gain, threshold):
    time, pin, diff = wave["time"], wave["pin"], wave["diff"]
    if any(level > threshold for level in wave["rx_out"]):
        raise RunError("the receiver fired in the retention run, which must stay below its threshold")
    idle = [index for index, when in enumerate(time) if FRAME_START_S - 70e-9 <= when < FRAME_START_S]
    if not idle:
        raise RunError("the retention run has no idle stretch before the frame")
    pin_idle = sum(pin[index] for index in idle) / len(idle)
    diff_idle = sum(diff[index] for index in idle) / len(idle)
    depth = pin_idle - min(pin[index] for index, when in enumerate(time) if when >= FRAME_START_S)
    if depth <= 0:
        raise RunError("no dip at the pin in the retention run")

    arrivals = measure.crossings(time, pin, pin_idle - depth / 2, -1)
    responses = []
    for arrival in arrivals:
        window = [index for index, when in enumerate(time)
                  if arrival + PULSE_WINDOW_S[0] <= when <= arrival + PULSE_WINDOW_S[1]]
        responses.append(max(diff[index] for index in window) - diff_idle)
    if len(responses) < 8:
        raise RunError(f"{len(responses)} pulses found in the retention run, where the preamble has 8 or more")
    return min(responses) / (depth * chain_gain), len(responses), depth


def noise_deck(env):
    lines = preamble(env, "receiver noise at idle", ["cells/soplar_rx.spice"])
    low, high = NOISE_BAND_HZ
    # ngspice's default solver, named so that no start-up file can swap in KLU, which breaks .noise
    lines += [".options sparse",
              "vsrc src 0 dc {vdd} ac 1",
              *thresholds.RECEIVER,
              ".control",
              f"noise v(xrx.xcore.outp,xrx.xcore.outn) vsrc dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g} 1",
              "setplot noise2",
              "print all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def resistor_paths(netlist):
    """Instance paths in the receiver of every rhigh and rppd, by model."""
    paths = {model: [] for model in RESISTOR_MODELS}
    cell = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in SUBCIRCUIT_PATH and words[0][0] in "xX":
            model = next((word for word in words[1:] if "=" not in word and word in RESISTOR_MODELS), None)
            if model:
                paths[model].append(f"{SUBCIRCUIT_PATH[cell]}.{words[0].lower()}")
    return paths


def receiver_noise(env):
    """Integrated differential noise at the Schmitt trigger's input, in V rms, and the share
    of it from the rhigh and rppd resistors. The extractor and trigger are clocked by the
    signal itself, so .noise at the idle point is an estimate of their noise in operation."""
    log = simulate(env, noise_deck(env), "noise")
    total = printed(log, "onoise_total", "noise")
    contributions = {name: float(value) for name, value in
                     re.findall(r"^onoise_total_(\S+?)\s*=\s*(\S+)", log, re.M)
                     if not name.endswith(("_thermal", "_1overf", "_flicker"))}
    return total, resistor_noise(contributions, resistor_paths(env["SIGNOFF_NETLIST"]))


def resistor_noise(contributions, paths):
    """Root-sum-square noise of every rhigh and of every rppd, from .noise's totals by device.
    A device inside a resistor's subcircuit is named NAME.PATH.DEVICE, with NAME one letter."""
    by_model = {}
    for model, instances in paths.items():
        if not instances:
            raise RunError(f"no {model} found in the receiver's netlist")
        found = [value for name, value in contributions.items()
                 if name[1:2] == "." and any(name[2:].startswith(f"{instance}.") for instance in instances)]
        by_model[model] = math.sqrt(sum(value ** 2 for value in found))
        if not found or by_model[model] <= 0:
            raise RunError(f".noise lists no noise from the {model} resistors")
    return by_model


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch libraries and another seed."""
    text = Path(header).read_text()
    text = re.sub(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", r"\1_mismatch", text, flags=re.M)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds != 1 or "_mismatch" not in text:
        raise RunError(f"{header}: no seed or corner library to draw mismatch from")
    return text


def idle_deck(env):
    lines = preamble(env, "receiver idle level", ["cells/soplar_rx.spice"])
    lines += ["vsrc src 0 dc {vdd}",
              *thresholds.RECEIVER,
              ".control",
              "save v(xrx.xcore.outp) v(xrx.xcore.outn) v(rx_out)",
              f"tran 0.2n {IDLE_TO_S * 1e9:.0f}n",
              "let diff = v(xrx.xcore.outp) - v(xrx.xcore.outn)",
              "let common = (v(xrx.xcore.outp) + v(xrx.xcore.outn)) / 2",
              f"meas tran idle_diff avg diff from={IDLE_FROM_S * 1e9:.0f}n to={IDLE_TO_S * 1e9:.0f}n",
              f"meas tran idle_common avg common from={IDLE_FROM_S * 1e9:.0f}n to={IDLE_TO_S * 1e9:.0f}n",
              f"meas tran idle_out max v(rx_out) from={IDLE_FROM_S * 1e9:.0f}n to={IDLE_TO_S * 1e9:.0f}n",
              "print idle_diff idle_common idle_out",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def offset_samples(env, chain_gain, seeds=OFFSET_SEEDS):
    """Pin-referred shift of the upper threshold on each fixed-seed sample: the Schmitt
    trigger's static threshold less the idle level at its input, over the chain gain. The two
    blocks are drawn in separate runs, as their devices share no mismatch."""
    folder = Path(env["SIGNOFF_DIR"])
    shifts = []
    for seed in seeds:
        header = folder / f"mismatch_{seed}.spice"
        header.write_text(mismatch_header(env["SIGNOFF_HEADER"], seed))
        sample = dict(env, SIGNOFF_HEADER=str(header))
        log = simulate(sample, idle_deck(sample), f"idle_{seed}")
        if printed(log, "idle_out", f"idle_{seed}") > float(env["SIGNOFF_VDD"]) / 2:
            raise RunError(f"mismatch sample {seed}: the receiver output is high at idle")
        idle = printed(log, "idle_diff", f"idle_{seed}")
        common = printed(log, "idle_common", f"idle_{seed}")
        log = simulate(sample, thresholds.schmitt_deck(sample, common, SAMPLE_TRIANGLE_S), f"schmitt_{seed}")
        st_utp = printed(log, "st_utp", f"schmitt_{seed}")
        shifts.append((st_utp - idle) / chain_gain)
    return shifts, statistics.stdev(shifts)
