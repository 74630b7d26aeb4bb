"""ngspice runs for the command benches, which write their own decks around the signoff netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)

CORE = "soplar_core"
CORE_SCHEMATIC = ("cells/soplar_ext.spice", "cells/soplar_st.spice", "cells/soplar_core.spice")
CORE_VIEWS = ("netlist", "schematic")


class RunError(Exception):
    pass


def subcircuits(text):
    """{name: [(instance, cell or model)]} of every .subckt in a SPICE text, names in lower case."""
    found, cell = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            cell = words[1].lower()
            found[cell] = []
        elif first == ".ends":
            cell = None
        elif cell is not None and first[0] == "x":
            lowered = [word.lower() for word in words]
            before = lowered[1:lowered.index("params:")] if "params:" in lowered else lowered[1:]
            named = [word for word in before if "=" not in word]
            if named:
                found[cell].append((first, named[-1]))
    return found


def environment(core="netlist"):
    """The signoff run's files, and the drawn core's view as SOPLAR_CORE: "extracted" or
    "netlist" where the core is the netlist's own (flat or hierarchical), "schematic" where the
    decks include its schematic, which the netlist must then lack."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    if core not in CORE_VIEWS:
        raise RunError(f"no core view {core!r}: one of {', '.join(CORE_VIEWS)}")
    env = {name: os.environ[name] for name in names}
    try:
        given = subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text())
    except OSError as error:
        raise RunError(f"the signoff netlist: {error}") from None
    if core == "schematic":
        if CORE in given:
            raise RunError(f"the signoff netlist defines {CORE}, whose schematic this bench includes: "
                           "leave it out of the bench's cells")
        env["SOPLAR_CORE"] = "schematic"
    else:
        if CORE not in given:
            raise RunError(f"the signoff netlist has no {CORE}: list it in the bench's cells")
        hierarchical = any(cell == "soplar_st" for _, cell in given[CORE])
        env["SOPLAR_CORE"] = "netlist" if hierarchical else "extracted"
    return env


def core_files(env):
    return list(CORE_SCHEMATIC) if env.get("SOPLAR_CORE") == "schematic" else []


def core_net(env, block, net):
    """An inner net of one of the core's blocks, from the receiver: the extraction turns
    xst.left into xst_left."""
    joint = "_" if env.get("SOPLAR_CORE", "extracted") == "extracted" else "."
    return f"xrx.xcore.{block}{joint}{net}"


def deck_files(env, includes):
    """The netlists that a deck includes after the signoff header: the signoff netlist, then the
    project's own files, the core's schematic first where the run uses it."""
    own = dict.fromkeys([*core_files(env), *includes])
    return [env["SIGNOFF_NETLIST"], *(ROOT / name for name in own)]


def preamble(env, title, includes):
    """Title, the signoff header, then the deck's netlists."""
    return [f"* {title}",
            f'.include "{env["SIGNOFF_HEADER"]}"',
            *(f'.include "{file}"' for file in deck_files(env, includes))]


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
