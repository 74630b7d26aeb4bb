"""The model's spread of the pin-referred threshold against the transistors' on the same
fixed-seed mismatch samples: the model's per-sample estimate from the idle level and the
Schmitt trigger's static threshold, and a single-pulse threshold search on each sample."""

import statistics
import sys

from soplar import blocks, measure, thresholds
from soplar.spice import RunError, environment


def spreads(env, seeds=blocks.OFFSET_SEEDS):
    """Each sample's bisection starts from a narrow bracket about the nominal threshold."""
    low, high, runs = thresholds.search(env)
    chain_gain = thresholds.chain_gain(low)
    shifts, depths = [], []
    for seed in seeds:
        sample = blocks.sample_environment(env, seed)
        shifts.append(blocks.offset_shift(sample, chain_gain, seed))
        least, count = thresholds.search_near(sample, high.dip, f"seed{seed}_")
        depths.append(least.depth)
        runs += count
    found = {"model_sigma_mv": statistics.stdev(shifts) * 1e3,
             "transistor_sigma_mv": statistics.stdev(depths) * 1e3,
             "transistor_mean_mv": statistics.mean(depths) * 1e3,
             "nominal_mv": high.depth * 1e3,
             "samples": len(seeds),
             "transistor_runs": runs}
    if found["model_sigma_mv"] > 0 and found["transistor_sigma_mv"] > 0:
        found["correlation"] = statistics.correlation(shifts, depths)
    return found


def main():
    try:
        found = spreads(environment())
    except (RunError, measure.WaveformError, statistics.StatisticsError) as error:
        print(f"mismatch error: {error}", file=sys.stderr)
        return 1
    if found["transistor_sigma_mv"] <= 0:
        print("mismatch error: every sample has the same threshold", file=sys.stderr)
        return 1
    found["error_pct"] = abs(found["model_sigma_mv"] - found["transistor_sigma_mv"]) / found["transistor_sigma_mv"] * 100
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
