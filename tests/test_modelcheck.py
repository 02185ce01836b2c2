from pathlib import Path

import pytest

import modelcheck

CASES = Path(__file__).parent / "cases"
PROBE = """
vdd vdd 0 1.8
xprobe 0 0 vdd bad_bin
"""


def test_faults_are_read_from_the_log():
    log = "Fatal: Pclm = -0.05 is not positive.\nWarning: Pdibl1 = -0.01 is negative.\nmodel check done\n"
    assert modelcheck.faults(log) == ["Fatal: Pclm = -0.05 is not positive."]
    assert modelcheck.faults("Warning: A2 is set to 1.\nmodel check done\n") == []


def test_log_cut_short_fails():
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.faults("Fatal: Pclm = -0.05 is not positive.\n")
    with pytest.raises(modelcheck.ModelCheckError):
        modelcheck.faults("")


def test_missing_models_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(modelcheck.ModelCheckError, match="no sky130A models"):
        modelcheck.deck("ss", [], PROBE)


def test_bad_bin_is_caught_at_ss_only():
    assert any("Pclm" in line for line in modelcheck.run("ss", [CASES / "hvt_bad_bin.sp"], PROBE))
    assert modelcheck.run("tt", [CASES / "hvt_bad_bin.sp"], PROBE) == []


def test_macro_builds_at_every_corner(capsys):
    assert modelcheck.main([]) == 0, capsys.readouterr().out
