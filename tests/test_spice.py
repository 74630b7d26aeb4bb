import os

import pytest

from soplar import spice
from soplar.spice import RunError

EXTRACTED = ".subckt soplar_core in nb_ext pb_ext nb_st out vdd vss\nX4 xst_left xst_right n1 vdd sg13_lv_pmos w=1.6u l=0.18u\n.ends\n"
HIERARCHICAL = ".subckt soplar_core in nb_ext pb_ext nb_st out vdd vss\nxst outp outn nb_st out vdd vss soplar_st\n.ends\n"
LEAVES = ".subckt soplar_ls out vdd vss\nxra top out vss rppd w=0.5u l=6u\n.ends\n"


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A signoff run's environment around a netlist of the given text."""
    def given(text):
        (tmp_path / "cells.spice").write_text(text)
        for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", ""), ("VDD", "1.2")):
            monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / value) if value.endswith(".spice") or name == "DIR" else value)
    return given


def test_subcircuits_join_continued_lines():
    found = spice.subcircuits(".subckt top a b\nX1 a b\n+ mid w=1\n.ends\n")
    assert found == {"top": [("x1", "mid")]}


def test_subcircuits_list_instances_by_cell():
    found = spice.subcircuits(".SUBCKT top a b\nX1 a b mid params: w=1\nm1 a b c d nmos\n.ends\n.subckt mid a b\nxr a b vss rppd w=1u\n.ends\n")
    assert found == {"top": [("x1", "mid")], "mid": [("xr", "rppd")]}


def test_extracted_core_is_flat(run):
    run(EXTRACTED + LEAVES)
    env = spice.environment()
    assert spice.core_files(env) == []
    assert spice.core_net(env, "xst", "left") == "xrx.xcore.xst_left"


def test_hierarchical_core_in_the_netlist(run):
    run(HIERARCHICAL + LEAVES)
    assert spice.core_net(spice.environment(), "xst", "left") == "xrx.xcore.xst.left"


def test_schematic_core_is_included_after_the_netlist(run):
    run(LEAVES)
    env = spice.environment("schematic")
    assert spice.core_files(env) == list(spice.CORE_SCHEMATIC)
    assert spice.core_net(env, "xst", "left") == "xrx.xcore.xst.left"
    lines = spice.preamble(env, "title", ["cells/soplar_st.spice", "cells/soplar_rx.spice"])
    included = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert included[1] == os.environ["SIGNOFF_NETLIST"]
    assert [path.rsplit("/", 2)[-2] + "/" + path.rsplit("/", 1)[-1] for path in included[2:]] == \
        [*spice.CORE_SCHEMATIC, "cells/soplar_rx.spice"]


def test_deck_files_are_what_the_preamble_includes(run):
    run(LEAVES)
    env = spice.environment("schematic")
    lines = spice.preamble(env, "title", ["cells/soplar_rx.spice"])
    included = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert included[1:] == [str(file) for file in spice.deck_files(env, ["cells/soplar_rx.spice"])]


def test_schematic_core_beside_an_extracted_one_fails(run):
    run(EXTRACTED + LEAVES)
    with pytest.raises(RunError, match="leave it out"):
        spice.environment("schematic")


def test_netlist_core_missing_fails(run):
    run(LEAVES)
    with pytest.raises(RunError, match="no soplar_core"):
        spice.environment()


def test_unknown_core_view_fails(run):
    run(EXTRACTED)
    with pytest.raises(RunError):
        spice.environment("layout")


def test_missing_netlist_fails(run, tmp_path):
    run(EXTRACTED)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(RunError):
        spice.environment()


def test_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(RunError, match="not run by signoff"):
        spice.environment()
