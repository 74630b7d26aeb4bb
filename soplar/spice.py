"""ngspice runs for the command benches, which write their own decks around the signoff netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)


class RunError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def preamble(env, title, includes):
    """Title, the signoff header and netlist, then the project's own files."""
    return [f"* {title}",
            f'.include "{env["SIGNOFF_HEADER"]}"',
            f'.include "{env["SIGNOFF_NETLIST"]}"',
            *(f'.include "{ROOT / name}"' for name in includes)]


def simulate(env, text, name):
    """Runs one deck in the run folder and returns its log; any ngspice error fails the run."""
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line) and "measure" not in line.lower()]
    if done.returncode or bad:
        raise RunError(f"ngspice failed in {path.name}: {bad[:2] or done.returncode}")
    return log


def printed(log, name, deck_name):
    """The last value that the deck printed under a name."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RunError(f"{deck_name}: {name} was not printed")
    return float(found[-1])
