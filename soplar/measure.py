"""Figures from the waveforms that the benches write: bit errors, receiver transitions, delay."""

import argparse
import math
import os
import sys
from pathlib import Path

from soplar import stimulus


class WaveformError(Exception):
    pass


def read_waveform(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: list of floats}, with 'time' first. Every row must hold every column.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    header = lines[0].split()
    wanted = ["time", *names]
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise WaveformError(f"{path}: columns are {' '.join(header)}, expected {' '.join(wanted)}")
    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(wanted):
            raise WaveformError(f"{path}:{number}: {len(words)} values where {len(wanted)} were expected (truncated?)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable value in '{line.strip()[:60]}'") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return dict(zip(wanted, columns))


def crossings(time, signal, level, direction):
    """Interpolated times where the signal crosses the level, rising (+1) or falling (-1)."""
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - level, signal[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, signal, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            if time[index] == time[index - 1]:
                return signal[index]
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    raise WaveformError(f"no sample at {when * 1e9:.1f} ns: the waveform ends at {time[-1] * 1e9:.1f} ns")


def decoded_bits(time, data, valid, threshold):
    """Data sampled at each falling edge of valid, where it has settled."""
    return [1 if value_at(time, data, edge) > threshold else 0 for edge in crossings(time, valid, threshold, -1)]


def require_cover(time, start, end, what):
    """Fails unless the waveform runs from start to end at least."""
    if time[0] > start or time[-1] < end:
        raise WaveformError(f"the waveform ({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns) "
                            f"does not cover the {what} ({start * 1e9:.1f} to {end * 1e9:.1f} ns)")


def count_errors(wave, expected, start, end, threshold):
    """Wrong bits, missing or extra bits, and every miss flag within the frame."""
    require_cover(wave["time"], start, end, "frame")
    inside = [index for index, when in enumerate(wave["time"]) if start <= when <= end]
    window = {name: [column[index] for index in inside] for name, column in wave.items()}
    bits = decoded_bits(window["time"], window["data"], window["valid"], threshold)
    wrong = sum(got != want for got, want in zip(bits, expected))
    missing = abs(len(expected) - len(bits))
    flags = len(crossings(window["time"], window["miss"], threshold, +1))
    return {"errors": wrong + missing + flags, "decoded_bits": len(bits), "wrong_bits": wrong,
            "missing_bits": missing, "miss_flags": flags}


def count_transitions(time, output, threshold, window, markers, marker_span):
    """Output edges in the disturbance window outside the marker windows, one more if the
    output is not low at the window's start, and one more for each marker window that does
    not hold exactly one output pulse."""
    start, end = window
    require_cover(time, start, end, "disturbance window")
    spans = [(marker, marker + marker_span) for marker in markers]

    def in_marker(when):
        return any(low <= when <= high for low, high in spans)

    edges = sorted(crossings(time, output, threshold, +1) + crossings(time, output, threshold, -1))
    stray = sum(start <= edge <= end and not in_marker(edge) for edge in edges)
    stuck = int(value_at(time, output, start) > threshold)
    rises = crossings(time, output, threshold, +1)
    deaf = sum(sum(low <= edge <= high for edge in rises) != 1 for low, high in spans)
    return {"transitions": stray + stuck + deaf, "stray_edges": stray, "stuck_high": stuck, "missed_markers": deaf}


def pulse_delays(time, pin, output, pulses, span, threshold):
    """For each pulse window, from the pin's 50% crossing on the way down to the output's rise
    through the threshold."""
    delays = []
    for begin in pulses:
        idle = value_at(time, pin, begin)
        inside = [value for when, value in zip(time, pin) if begin <= when <= begin + span]
        if not inside:
            raise WaveformError(f"no samples in the pulse window at {begin * 1e9:.1f} ns")
        depth = idle - min(inside)
        if depth <= 0:
            raise WaveformError(f"no pin pulse in the window at {begin * 1e9:.1f} ns")
        falls = [when for when in crossings(time, pin, idle - depth / 2, -1) if begin <= when <= begin + span]
        rises = [when for when in crossings(time, output, threshold, +1) if falls and falls[0] <= when <= begin + span]
        if not falls or not rises:
            raise WaveformError(f"no output pulse after the pin pulse at {begin * 1e9:.1f} ns")
        delays.append(rises[0] - falls[0])
    return delays


def reflection_pulses(time, output, edges, catch, threshold):
    """For each transmitted edge, whether the output rises within the catch time, and how long
    after the edge the output last falls before the next edge's rise (the receiver must be low
    and re-armed by then)."""
    rises = crossings(time, output, threshold, +1)
    falls = crossings(time, output, threshold, -1)
    caught = [next((rise for rise in rises if edge <= rise <= edge + catch), None) for edge in edges]
    missed = sum(rise is None for rise in caught)
    releases = []
    for edge, following in zip(edges, caught[1:]):
        if following is None:
            continue
        before = [fall for fall in falls if edge < fall < following]
        if not before:
            raise WaveformError(f"the output does not fall between the pulses at {edge * 1e9:.1f} ns and after")
        releases.append(before[-1] - edge)
    return missed, releases


def worst(values):
    if not values:
        raise WaveformError("no values to pick the worst from")
    return max(values)


def vdd_level():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise WaveformError("SIGNOFF_VDD is not set")
    return float(value)


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if value is None:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(value)


LINK_COLUMNS = ["data", "valid", "miss", "locked", "rx_out", "frame_done", "frame_good"]

# a rise closer than this share of a half bit behind the one before is a false pulse, since real
# pulses come a half bit apart at the closest, less the transmitter's clock error and jitter
FALSE_PULSE_SHARE = 0.88


def longest_pulse(time, output, threshold, start, end):
    """Longest time the output stays high within the window, counting a pulse cut by either
    end of the window up to that end."""
    require_cover(time, start, end, "window")
    edges = [(when, +1) for when in crossings(time, output, threshold, +1)]
    edges += [(when, -1) for when in crossings(time, output, threshold, -1)]
    high_since = start if value_at(time, output, start) > threshold else None
    longest = 0.0
    for when, sense in sorted(edge for edge in edges if start < edge[0] < end):
        if sense > 0:
            high_since = when
        elif high_since is not None:
            longest = max(longest, when - high_since)
            high_since = None
    if high_since is not None:
        longest = max(longest, end - high_since)
    return longest


def latest_false_pulse(time, output, threshold, start, end, spacing):
    """Longest lag of an output rise behind the rise before it, over the rises that follow the
    one before closer than the spacing (a false pulse after a real one); 0 when none does."""
    require_cover(time, start, end, "window")
    rises = [when for when in crossings(time, output, threshold, +1) if start <= when <= end]
    lags = [later - earlier for earlier, later in zip(rises, rises[1:]) if later - earlier < spacing]
    return max(lags, default=0.0)


def frame_window(rate):
    frame = stimulus.frame_bits()
    return stimulus.FRAME_START_S, stimulus.frame_end(frame, stimulus.bit_period(rate)) + stimulus.FRAME_TAIL_S


def frame_count(wave, rate, threshold):
    start, end = frame_window(rate)
    return count_errors(wave, stimulus.frame_bits()[len(stimulus.PREAMBLE):], start, end, threshold)


def frame_errors(path, rate, threshold):
    """Errors of the bench frame decoded in a link run's waveform file."""
    return frame_count(read_waveform(path, LINK_COLUMNS), rate, threshold)


def link_figures(rate):
    wave, threshold = read_waveform(run_folder() / f"link{rate}.dat", LINK_COLUMNS), vdd_level() / 2
    figures = frame_count(wave, rate, threshold)
    window = frame_window(rate)
    figures["longest_pulse_ns"] = longest_pulse(wave["time"], wave["rx_out"], threshold, *window) * 1e9
    spacing = FALSE_PULSE_SHARE * stimulus.bit_period(rate) / 2
    figures["false_pulse_lag_ns"] = latest_false_pulse(wave["time"], wave["rx_out"], threshold, *window, spacing) * 1e9
    return figures


# frame_good and frame_done change on the same clock edge, so frame_good is read a little later
GOOD_READ_S = 1e-9


def frame_ends(time, done, good, threshold, start, end):
    """Frame ends in the window, and how many of them were good."""
    require_cover(time, start, end, "frame")
    ends = [when for when in crossings(time, done, threshold, +1) if start <= when <= end]
    return len(ends), sum(value_at(time, good, when + GOOD_READ_S) > threshold for when in ends)


def crc_frame_figures():
    """The CRC frame from the encoder: its data bits, miss flags, and exactly one frame end,
    a good one, each counting as an error when wrong."""
    path = run_folder() / "link_crc.dat"
    wave, threshold = read_waveform(path, LINK_COLUMNS), vdd_level() / 2
    sent = [(stimulus.CRC_WORD >> (31 - index)) & 1 for index in range(32)]
    start = stimulus.CRC_FRAME_START_S
    end = start + stimulus.CRC_FRAME_BITS * stimulus.bit_period(20) + stimulus.FRAME_TAIL_S
    figures = count_errors(wave, sent, start, end, threshold)
    ends, good = frame_ends(wave["time"], wave["frame_done"], wave["frame_good"], threshold, start, end)
    figures["frame_ends"] = ends
    figures["good_frames"] = good
    figures["errors"] += abs(ends - 1) + (ends - good)
    return figures


def disturbance_figures(name):
    timing = stimulus.DISTURBANCES[name]
    wave = read_waveform(run_folder() / f"{name}.dat", ["rx_out"])
    return count_transitions(wave["time"], wave["rx_out"], vdd_level() / 2, timing["window"],
                             timing["markers"], stimulus.MARKER_SPAN_S)


def settle_time(time, offset, output, threshold, ramp_end, marker, tolerance):
    """From the end of the supply ramp until the main inverter stays within the tolerance of
    the replica and the output stays low, up to the marker."""
    if time[-1] < marker:
        raise WaveformError("the waveform ends before the marker")
    unsettled = [when for when, fe, out in zip(time, offset, output)
                 if ramp_end <= when < marker and (abs(fe) > tolerance or out > threshold)]
    if not unsettled:
        return 0.0
    last = unsettled[-1]
    if marker - last < 2 * (time[-1] - time[0]) / len(time):
        raise WaveformError("the receiver has not settled by the marker")
    return last - ramp_end


def startup_figures():
    timing = stimulus.DISTURBANCES["startup"]
    wave = read_waveform(run_folder() / "startup.dat", ["fe", "rx_out"])
    threshold = vdd_level() / 2
    marker = count_transitions(wave["time"], wave["rx_out"], threshold, timing["window"],
                               timing["markers"], stimulus.MARKER_SPAN_S)
    if marker["transitions"]:
        raise WaveformError(f"the marker after start-up was not received as one pulse ({marker})")
    settle = settle_time(wave["time"], wave["fe"], wave["rx_out"], threshold, stimulus.STARTUP_RAMP_S[1],
                         timing["markers"][0], stimulus.SETTLE_TOLERANCE_V)
    return {"settle_ns": settle * 1e9}


def reflection_figures():
    wave = read_waveform(run_folder() / "reflection.dat", ["rx_out"])
    missed, releases = reflection_pulses(wave["time"], wave["rx_out"], stimulus.REFLECTION_EDGES,
                                         stimulus.REFLECTION_CATCH_S, vdd_level() / 2)
    return {"missed_pulses": missed, "release_ns": worst(releases) * 1e9 if releases else 0.0}


def delay_figures():
    wave = read_waveform(run_folder() / "delay.dat", ["pin", "diff", "rx_out"])
    delays = pulse_delays(wave["time"], wave["pin"], wave["rx_out"], stimulus.DELAY_PULSES,
                          stimulus.MARKER_SPAN_S, vdd_level() / 2)
    return {"delay_ns": worst(delays) * 1e9, "delay_best_ns": min(delays) * 1e9}


def show_frame(path, vdd):
    wave = read_waveform(path, LINK_COLUMNS)
    sent = stimulus.frame_bits()[len(stimulus.PREAMBLE):]
    got = decoded_bits(wave["time"], wave["data"], wave["valid"], vdd / 2)
    errors = frame_count(wave, 20, vdd / 2)
    print("sent    " + "".join(map(str, sent)))
    print("decoded " + "".join(map(str, got)))
    print(f"errors  {errors['errors']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["link20", "link40", "link_crc", "droop", "ripple", "startup", "delay",
                                          "reflection", "frame"])
    parser.add_argument("file", nargs="?", type=Path, help="waveform of a link run (frame only)")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        if args.bench == "frame":
            if args.file is None:
                raise WaveformError("frame needs the waveform file of a link run")
            show_frame(args.file, args.vdd)
            return 0
        if args.bench == "link_crc":
            figures = crc_frame_figures()
        elif args.bench.startswith("link"):
            figures = link_figures(int(args.bench[4:]))
        elif args.bench == "delay":
            figures = delay_figures()
        elif args.bench == "reflection":
            figures = reflection_figures()
        elif args.bench == "startup":
            figures = startup_figures()
        else:
            figures = disturbance_figures(args.bench)
    except WaveformError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
