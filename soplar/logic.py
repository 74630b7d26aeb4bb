"""Icarus runs of the logic: the decoder's self-checking bench against its reference model, the
encoder's frame-level bench, and a reset test of each. Each run compiles its RTL and bench,
simulates them, echoes what the simulator printed and prints its figure again; a run whose figure
is missing or unreadable fails."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()

# the CRC package goes first, since Icarus must read a package before the files that import it
DECODER = ["rtl/soplar_crc.sv", "rtl/soplar_dec.sv"]
ENCODER = ["rtl/soplar_crc.sv", "rtl/soplar_enc.sv"]

# cases that the decoder bench runs and reports but does not count, one name first on each line
LISTED = "tb/known_misses.txt"

RUNS = {
    "bench": {"top": "soplar_dec_tb", "rtl": DECODER,
              "files": ["tb/soplar_dec_ref.sv", "tb/soplar_dec_tb.sv"], "figure": "failures"},
    "reset": {"top": "soplar_dec_reset_tb", "rtl": DECODER,
              "files": ["tb/soplar_dec_reset_tb.sv"], "figure": "unknown_outputs"},
    "enc_bench": {"top": "soplar_enc_tb", "rtl": ENCODER,
                  "files": ["tb/soplar_enc_tb.sv"], "figure": "failures"},
    "enc_reset": {"top": "soplar_enc_reset_tb", "rtl": ENCODER,
                  "files": ["tb/soplar_enc_reset_tb.sv"], "figure": "unknown_outputs"},
}

# the decoder bench takes about 40 s on one core, the encoder bench about 1 s
TIMEOUT_S = 600

ERROR_LINE = re.compile(r"^\s*(VVP ERROR|ERROR|FATAL|Error)\b", re.M)


class RunError(Exception):
    pass


def run_folder(name):
    """$SIGNOFF_DIR under signoff, else a folder of build/rtl."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise RunError(f"{what} took more than {TIMEOUT_S} s")
    return done


def compile_bench(run, name, folder):
    image = folder / f"{name}.vvp"
    sources = [str(ROOT / path) for path in run["rtl"] + run["files"]]
    done = tool(["iverilog", "-g2012", "-s", run["top"], "-o", str(image), *sources], folder, "iverilog")
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode or not image.exists():
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise RunError(f"iverilog failed on {run['top']}: {lines[:3] or done.returncode}")
    return image


def simulate(image, name, folder, plusargs):
    done = tool(["vvp", "-n", str(image), *plusargs], folder, "vvp")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode


def figure(log, name):
    """The figure that the bench printed once as "name = N", a whole number of at least 0."""
    found = re.findall(rf"^{name}\s*=(.*)$", log, re.M)
    if not found:
        raise RunError(f"{name} was not printed")
    if len(found) > 1:
        raise RunError(f"{name} was printed {len(found)} times")
    text = found[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise RunError(f"{name} is not a count: {text!r}")
    return int(text)


def check(log, returncode, name):
    """The figure of a finished run; a simulator error or a run that did not reach $finish fails."""
    bad = ERROR_LINE.findall(log)
    if returncode or bad:
        raise RunError(f"vvp failed: {bad[:2] or f'exit status {returncode}'}")
    if "$finish called" not in log:
        raise RunError("the simulation ended before the bench's $finish")
    return figure(log, name)


def run(name):
    spec = RUNS[name]
    folder = run_folder(name)
    image = compile_bench(spec, name, folder)
    listed = ROOT / LISTED
    plusargs = [f"+listed={listed}"] if name == "bench" and listed.exists() else []
    log, returncode = simulate(image, name, folder, plusargs)
    print(log, end="" if log.endswith("\n") else "\n")
    return spec["figure"], check(log, returncode, spec["figure"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=sorted(RUNS))
    args = parser.parse_args(argv)
    try:
        name, value = run(args.run)
    except RunError as error:
        print(f"logic error: {args.run}: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
