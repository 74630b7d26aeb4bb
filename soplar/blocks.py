"""Block runs that give the link model its parameters at one corner: the retention of the frame's
pulses through the chain, .noise of the receiver, the reflection bench with the Schmitt
trigger's input, and fixed-seed mismatch samples of the receiver's idle level and the Schmitt
trigger's threshold."""

import math
import re
import statistics
from pathlib import Path

from soplar import bursts, measure, stimulus, thresholds
from soplar.spice import ROOT, RunError, core_net, deck_files, preamble, printed, simulate, subcircuits

# retention run: the preamble and the first data bits, below the receiver's threshold
RETENTION_SHARE = 0.7
FRAME_START_S = 220e-9
PULSE_WINDOW_S = (-2e-9, 15e-9)

# noise band of the receiver
NOISE_BAND_HZ = (1e6, 1e9)
NOISE_POINTS_PER_DECADE = 20
SCHMITT_INPUT = ("xrx.xcore.outp", "xrx.xcore.outn")

# the same seeds as signoff's mismatch samples, which the utp_pin_sigma row reads
OFFSET_SEEDS = tuple(range(1, 21))
# a quarter of the thresholds bench's triangle: the trigger's lag then shifts every sample's
# threshold alike, by about 2 mV at its input, and leaves the spread
SAMPLE_TRIANGLE_S = (0.25e-6, 0.75e-6, 1.25e-6)
IDLE_FROM_S, IDLE_TO_S = 60e-9, 120e-9

# reflection bench and its listening node
REFLECTION_DECK = "benches/reflection.sp"
REFLECTION_NODE = "xmid"
REFLECTION_OUTPUT = "rx_mid"

RESISTOR_MODELS = ("rhigh", "rppd")
RECEIVER_CELL = "cells/soplar_rx.spice"


def retention(env, chain_gain, utp_pin, attenuator):
    """Least chain response of the frame's pulses, from the far transmitter through the
    ladder, per volt of the burst's deepest dip and per unit of the lone pulse's chain gain."""
    ratt = attenuator.resistance(RETENTION_SHARE * utp_pin)
    simulate(env, bursts.deck(env, ratt, False, bursts.PREAMBLE_STOP_S, "retention.dat"), "retention")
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


# noise

def noise_deck(env):
    """Two .noise runs at idle, at the Schmitt trigger's input and at its pair outputs, and an
    AC run of the trigger's gain from its input to its pair outputs, driven by a current probe
    across its input that is open in the other runs."""
    inp, inn = SCHMITT_INPUT
    left, right = core_net(env, "xst", "left"), core_net(env, "xst", "right")
    low, high = NOISE_BAND_HZ
    sweep = f"dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}"
    lines = preamble(env, "receiver noise at idle", [RECEIVER_CELL])
    # ngspice's default solver, named so that no start-up file can swap in KLU, which breaks .noise
    lines += [".options sparse",
              "vsrc src 0 dc {vdd} ac 1",
              *thresholds.RECEIVER,
              f"iprobe {inn} {inp} dc 0 ac 0",
              ".control",
              "alter vsrc acmag=0",
              "alter iprobe acmag=1",
              f"ac {sweep}",
              f"let pair_gain = mag(v({left}) - v({right})) / mag(v({inp}) - v({inn}))",
              "alter vsrc acmag=1",
              "alter iprobe acmag=0",
              f"noise v({inp},{inn}) vsrc {sweep} 1",
              "let input_noise = onoise_total",
              "print input_noise",
              f"noise v({left},{right}) vsrc {sweep} 1",
              "print all",
              # each .noise run makes two plots, so the second run's spectrum is noise3
              "setplot noise3",
              "let referred = onoise_spectrum / ac1.pair_gain",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata noise.dat referred",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """Frequency and density columns that wrdata wrote."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error}") from None
    if not lines or [name.lower() for name in lines[0].split()] != ["frequency", "referred"]:
        raise RunError(f"{path}: no frequency and referred columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            frequency, density = (float(word) for word in line.split())
        except ValueError:
            raise RunError(f"{path}:{number}: unreadable row '{line.strip()[:60]}'") from None
        if not (math.isfinite(frequency) and math.isfinite(density)):
            raise RunError(f"{path}:{number}: value is not finite")
        rows.append((frequency, density))
    if len(rows) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RunError(f"{path}: fewer than two points or frequencies out of order")
    return rows


def integrated_noise(rows):
    """Rms of a noise density over its frequencies, trapezoids on the power density."""
    power = sum((later[0] - earlier[0]) * (earlier[1] ** 2 + later[1] ** 2) / 2 for earlier, later in zip(rows, rows[1:]))
    return math.sqrt(power)


def receiver_noise(env):
    """Differential noise at the Schmitt trigger's input in V rms, with and without the
    trigger's own pair, and the share from the rhigh and rppd resistors at the pair outputs.
    The pair's noise is referred to the trigger's input by dividing the density at the pair
    outputs by the trigger's gain at each frequency, then integrating. The extractor and
    trigger are clocked by the signal itself, so .noise at the idle point is an estimate of
    their noise in operation."""
    log = simulate(env, noise_deck(env), "noise")
    without_pair = printed(log, "input_noise", "noise")
    with_pair = integrated_noise(read_spectrum(Path(env["SIGNOFF_DIR"]) / "noise.dat"))
    contributions = {name: float(value) for name, value in
                     re.findall(r"^onoise_total_(\S+?)\s*=\s*(\S+)", log, re.M)
                     if not name.endswith(("_thermal", "_1overf", "_flicker"))}
    paths = resistor_paths(deck_files(env, [RECEIVER_CELL]))
    return with_pair, without_pair, resistor_noise(contributions, paths)


def resistor_paths(files, top="soplar_rx", path="xrx"):
    """Instance paths of every rhigh and rppd under the receiver, by model, through every level
    of subcircuit that the files define."""
    cells = {}
    for file in files:
        try:
            cells |= subcircuits(Path(file).read_text())
        except OSError as error:
            raise RunError(f"{file}: {error}") from None
    if top not in cells:
        raise RunError(f"no .subckt {top} in {', '.join(map(str, files))}")
    paths = {model: [] for model in RESISTOR_MODELS}

    def walk(cell, where, above):
        for instance, used in cells[cell]:
            if used in above:
                raise RunError(f".subckt {used} holds itself through {where}.{instance}")
            if used in RESISTOR_MODELS:
                paths[used].append(f"{where}.{instance}")
            elif used in cells:
                walk(used, f"{where}.{instance}", (*above, used))

    walk(top, path, (top,))
    return paths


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


# reflection bench

def reflection_deck(env):
    """The reflection bench's circuit, with the Schmitt trigger's input of its listening node
    written beside the output."""
    text = (ROOT / REFLECTION_DECK).read_text()
    head, found, tail = text.partition("\n.control")
    tran = next((line.strip() for line in tail.splitlines() if line.strip().lower().startswith("tran ")), None)
    if not found or tran is None:
        raise RunError(f"{REFLECTION_DECK}: no control block with a transient")
    includes, body = [], []
    for line in head.splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            includes.append(words[1].strip("\"'"))
        else:
            body.append(line)
    if not any(line.split()[:1] == [REFLECTION_NODE] for line in body):
        raise RunError(f"{REFLECTION_DECK}: no listening node {REFLECTION_NODE}")
    inp, inn = (f"{REFLECTION_NODE}.{node}" for node in SCHMITT_INPUT)
    lines = preamble(env, "reflection bench with the schmitt trigger's input", includes)
    lines += [*body,
              ".control",
              f"save v({REFLECTION_OUTPUT}) v({inp}) v({inn})",
              tran,
              "set wr_singlescale",
              "set wr_vecnames",
              f"let rx_out = v({REFLECTION_OUTPUT})",
              f"let diff = v({inp}) - v({inn})",
              "wrdata reflection.dat rx_out diff",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def falling_slew(time, signal, level, start, end):
    """Fall rate of the signal through the level at its last such crossing within the window."""
    slew = None
    for index in range(1, len(time)):
        if start <= time[index] <= end and signal[index - 1] > level >= signal[index]:
            slew = (signal[index - 1] - signal[index]) / (time[index] - time[index - 1])
    return slew


def release_timing(wave, edges, catch, threshold, lower):
    """Worst release of the output after an edge (before the next caught rise), the least
    lag from an edge to its output rise, the fall rate of the Schmitt trigger's input through
    its lower threshold before that release, and the count of lost pulses."""
    time, output, diff = wave["time"], wave["rx_out"], wave["diff"]
    missed, releases = measure.reflection_pulses(time, output, edges, catch, threshold)
    if not releases:
        raise RunError("no pulse of the reflection run is followed by a caught one")
    release = max(releases)
    rises = measure.crossings(time, output, threshold, +1)
    lags = [rise - edge for edge in edges for rise in rises if edge <= rise <= edge + catch]
    if not lags:
        raise RunError("no output rise follows an edge in the reflection run")
    falls = measure.crossings(time, output, threshold, -1)
    edge, fall = min(((edge, fall) for edge in edges for fall in falls),
                     key=lambda pair: abs(pair[1] - pair[0] - release))
    slew = falling_slew(time, diff, lower, edge, fall)
    if slew is None or slew <= 0:
        raise RunError(f"the Schmitt trigger's input does not fall through {lower * 1e3:.1f} mV "
                       f"between the edge at {edge * 1e9:.1f} ns and the release")
    return {"release": release, "rise_lag": min(lags), "release_slew": slew, "missed": missed}


def reflection_timing(env, lower):
    simulate(env, reflection_deck(env), "reflection")
    wave = measure.read_waveform(Path(env["SIGNOFF_DIR"]) / "reflection.dat", ["rx_out", "diff"])
    return release_timing(wave, stimulus.REFLECTION_EDGES, stimulus.REFLECTION_CATCH_S,
                          float(env["SIGNOFF_VDD"]) / 2, lower)


# mismatch samples

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch libraries and another seed."""
    text = Path(header).read_text()
    text = re.sub(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", r"\1_mismatch", text, flags=re.M)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds != 1 or "_mismatch" not in text:
        raise RunError(f"{header}: no seed or corner library to draw mismatch from")
    return text


def sample_environment(env, seed):
    """The run environment of one mismatch sample, with its own header in the run folder."""
    header = Path(env["SIGNOFF_DIR"]) / f"mismatch_{seed}.spice"
    header.write_text(mismatch_header(env["SIGNOFF_HEADER"], seed))
    return dict(env, SIGNOFF_HEADER=str(header))


def idle_deck(env):
    lines = preamble(env, "receiver idle level", [RECEIVER_CELL])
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


def offset_shift(sample, chain_gain, seed):
    """Pin-referred shift of the upper threshold on one fixed-seed sample: the Schmitt
    trigger's static threshold less the idle level at its input, over the chain gain. The two
    blocks are drawn in separate runs, as their devices share no mismatch."""
    log = simulate(sample, idle_deck(sample), f"idle_{seed}")
    if printed(log, "idle_out", f"idle_{seed}") > float(sample["SIGNOFF_VDD"]) / 2:
        raise RunError(f"mismatch sample {seed}: the receiver output is high at idle")
    idle = printed(log, "idle_diff", f"idle_{seed}")
    common = printed(log, "idle_common", f"idle_{seed}")
    log = simulate(sample, thresholds.schmitt_deck(sample, common, SAMPLE_TRIANGLE_S), f"schmitt_{seed}")
    return (printed(log, "st_utp", f"schmitt_{seed}") - idle) / chain_gain


def offset_samples(env, chain_gain, seeds=OFFSET_SEEDS):
    shifts = [offset_shift(sample_environment(env, seed), chain_gain, seed) for seed in seeds]
    return shifts, statistics.stdev(shifts)
