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
