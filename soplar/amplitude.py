"""Link runs at a set pulse amplitude: the 30 mV link, and the 1 mV bisection of the least
error-free amplitude on 32-bit bursts against the model's prediction."""

import argparse
import sys

from soplar import bursts, corner, measure, model
from soplar.bracket import least_passing
from soplar.spice import CORE_VIEWS, RunError, environment

BRACKET_V = 2e-3
RESOLUTION_V = 1e-3
WIDENINGS = 4


def bisect(env, start, attenuator):
    """Least error-free amplitude to 1 mV. The bracket starts about the start amplitude, the
    model's prediction, and widens while both ends agree."""
    runs = []

    def passes(target):
        depth, errors = bursts.link_at(env, attenuator, target, f"{len(runs)}")
        runs.append((depth, errors))
        return depth, errors == 0

    try:
        least = least_passing(passes, start, BRACKET_V, RESOLUTION_V, WIDENINGS)
    except ValueError as error:
        raise RunError(f"{error}: {runs}") from None
    return least, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["link30", "sensitivity"])
    parser.add_argument("--core", choices=CORE_VIEWS, default="netlist",
                        help="the drawn core from the signoff netlist, or its schematic")
    args = parser.parse_args(argv)
    try:
        env = environment(args.core)
        attenuator = bursts.Attenuator(env)
        if args.run == "link30":
            attenuator.refine(env, 30e-3)
            depth, errors = bursts.link_at(env, attenuator, 30e-3, "30mv", tolerance=0.5e-3)
            print(f"pulse_mv = {depth * 1e3:.3f}")
            print(f"errors = {errors}")
        else:
            # the bracket starts from the model's prediction, so that about four bursts reach 1 mV
            p, _ = corner.parameters_at_corner(env, samples=False, attenuator=attenuator)
            predicted = model.least_error_free_amplitude(p)
            least, runs = bisect(env, predicted, attenuator)
            print(f"utp_pin_mv = {p.utp_pin * 1e3:.3f}")
            print(f"chain_gain = {p.chain_gain:.4f}")
            print(f"retention = {p.retention:.4f}")
            print(f"noise_pin_mv = {p.noise * 1e3:.4f}")
            print(f"min_amp_model_mv = {predicted * 1e3:.3f}")
            print(f"min_amp_mv = {least * 1e3:.3f}")
            print(f"transistor_runs = {len(runs)}")
            print(f"error_pct = {abs(predicted - least) / least * 100:.3f}")
    except (RunError, measure.WaveformError, ValueError) as error:
        print(f"amplitude error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
