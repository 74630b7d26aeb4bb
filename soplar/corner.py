"""The model bench: every parameter of the link model from block runs at one corner, and the
model's figures from them."""

import argparse
import sys

from soplar import blocks, bursts, measure, model, thresholds
from soplar.spice import RunError, environment


def parameters_at_corner(env, samples=True, attenuator=None):
    low, high, _ = thresholds.search(env)
    found = thresholds.figures(env, low, high)
    chain_gain = found["chain_gain"]
    retention, pulses, depth = blocks.retention(env, chain_gain, found["utp_pin_mv"] * 1e-3,
                                                attenuator or bursts.Attenuator(env))
    with_pair, without_pair, resistors = blocks.receiver_noise(env)
    timing = blocks.reflection_timing(env, found["st_ltp_mv"] * 1e-3)
    if samples:
        shifts, offset_sigma = blocks.offset_samples(env, chain_gain)
    else:
        shifts, offset_sigma = [], 0.0

    p = model.Parameters(chain_gain=chain_gain,
                         retention=retention,
                         utp_pin=found["utp_pin_mv"] * 1e-3,
                         ltp_pin=found["ltp_pin_mv"] * 1e-3,
                         hysteresis=(found["st_utp_mv"] - found["st_ltp_mv"]) * 1e-3,
                         offset_sigma=offset_sigma,
                         noise=with_pair / chain_gain,
                         noise_band=blocks.NOISE_BAND_HZ[1],
                         release=timing["release"],
                         rise_lag=timing["rise_lag"],
                         release_slew=timing["release_slew"])
    notes = {"retention_pulses": pulses,
             "retention_depth_mv": depth * 1e3,
             "noise_schmitt_mv": with_pair * 1e3,
             "noise_schmitt_no_pair_mv": without_pair * 1e3,
             "noise_pin_no_pair_mv": without_pair / chain_gain * 1e3,
             "noise_rhigh_uv": resistors["rhigh"] * 1e6,
             "noise_rppd_uv": resistors["rppd"] * 1e6,
             "release_slew_mv_per_ns": timing["release_slew"] * 1e-6,
             "reflection_missed": timing["missed"],
             "offset_samples": len(shifts)}
    return p, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from", dest="source", help="parameters.json of an earlier run, in place of block runs")
    args = parser.parse_args(argv)
    try:
        if args.source:
            p, notes = model.read_parameters(args.source), {}
        else:
            env = environment()
            p, notes = parameters_at_corner(env)
            model.write_parameters(env["SIGNOFF_DIR"], p, notes)
        found = model.figures(p)
    except (RunError, measure.WaveformError, ValueError) as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    for name, value in {**found, **notes}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
