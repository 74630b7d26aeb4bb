from pathlib import Path

import pytest

from soplar import logic

FINISH = "tb/soplar_dec_tb.sv:470: $finish called at 2560287500 (1ps)\n"


def test_figure_is_read():
    assert logic.check("FAIL r20_case: frame 1: no miss\nfailures = 1\n" + FINISH, 0, "failures") == 1


@pytest.mark.parametrize("log", [
    "cases run: 1169\n",
    "failures = \n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_unreadable_figure_fails(log):
    with pytest.raises(logic.RunError):
        logic.check(log + FINISH, 0, "failures")


@pytest.mark.parametrize("log, returncode", [
    ("failures = 0\n" + FINISH, 1),
    ("VVP ERROR: %cmp/u operand width mismatch\nfailures = 0\n" + FINISH, 0),
    ("FATAL: tb/soplar_dec_tb.sv:250: pulses overlap\nfailures = 0\n", 1),
    ("failures = 0\n", 0),
])
def test_simulator_failure_fails(log, returncode):
    with pytest.raises(logic.RunError):
        logic.check(log, returncode, "failures")


def test_runner_exits_non_zero_without_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "compile_bench", lambda run, name, folder: folder / f"{name}.vvp")
    monkeypatch.setattr(logic, "simulate", lambda image, name, folder, plusargs: ("cases run: 3\n" + FINISH, 0))
    assert logic.main(["bench"]) == 1
    assert "failures was not printed" in capsys.readouterr().err


@pytest.mark.parametrize("name, design", [
    ("bench", "rtl/soplar_dec.sv"),
    ("reset", "rtl/soplar_dec.sv"),
    ("enc_bench", "rtl/soplar_enc.sv"),
    ("enc_reset", "rtl/soplar_enc.sv"),
])
def test_package_is_compiled_first(monkeypatch, tmp_path, name, design):
    commands = []

    def fake_tool(command, folder, what):
        commands.append(command)
        (folder / f"{name}.vvp").write_text("")
        return logic.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(logic, "tool", fake_tool)
    logic.compile_bench(logic.RUNS[name], name, tmp_path)
    sources = [source.removeprefix(str(logic.ROOT) + "/") for source in commands[0] if source.endswith(".sv")]
    assert sources[:2] == ["rtl/soplar_crc.sv", design]
    assert all(source.startswith("tb/") for source in sources[2:])
    assert commands[0][commands[0].index("-s") + 1] == logic.RUNS[name]["top"]


def test_every_run_names_existing_files():
    root = Path(__file__).resolve().parent.parent
    assert logic.RUNS["enc_bench"]["figure"] == "failures"
    assert logic.RUNS["enc_reset"]["figure"] == "unknown_outputs"
    for run in logic.RUNS.values():
        for path in run["rtl"] + run["files"]:
            assert (root / path).is_file(), path


def test_relative_run_folder_is_made_absolute(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "runs/enc_bench")
    assert logic.run_folder("enc_bench") == tmp_path / "runs" / "enc_bench"
