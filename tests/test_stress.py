import itertools
import shutil
from pathlib import Path

import pytest

import rawfile
import spicenet
import stress
from conftest import write_raw

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "stress_pair.sp"


def devices():
    return spicenet.flatten(*spicenet.read([NETLIST]))


def fill(folder, pad=3.63, vdd=1.62, mid=0.4, special=None):
    """Every case at the same levels, except those that special maps to other node voltages."""
    for mode, code, start in itertools.product(stress.MODES, stress.CODES, stress.STARTS):
        levels = {"v(pad)": pad, "v(vdd)": vdd, "v(mid)": mid}
        levels |= (special or {}).get((mode, code, start), {})
        write_raw(Path(folder) / stress.case_name(mode, code, start), levels)


def test_known_answer(tmp_path):
    fill(tmp_path)
    case, gate, _, drain = stress.judge(tmp_path, devices(), "pad", 3.63)
    assert gate.device == "xdut.xtop" and gate.terminal == "vgd"
    assert gate.volts == pytest.approx(2.01, abs=1e-6)
    assert drain.volts == pytest.approx(3.23, abs=1e-6)


def test_worst_device_in_both_orders(tmp_path):
    fill(tmp_path, vdd=1.98, mid=0.1)
    _, gate, _, _ = stress.judge(tmp_path, devices(), "pad", 3.63)
    assert gate.device == "xdut.xlow" and gate.volts == pytest.approx(1.98, abs=1e-6)
    fill(tmp_path, vdd=1.5, mid=1.0)
    _, gate, _, _ = stress.judge(tmp_path, devices(), "pad", 3.63)
    assert gate.device == "xdut.xtop" and gate.volts == pytest.approx(2.13, abs=1e-6)


def test_worst_case_in_both_orders(tmp_path):
    both = [("receive", 15), ("transmit_high", 0)]
    for first, second in (both, both[::-1]):
        special = {(*first, start): {"v(vdd)": 1.4} for start in stress.STARTS}
        special |= {(*second, start): {"v(vdd)": 1.5} for start in stress.STARTS}
        fill(tmp_path, special=special)
        case, gate, _, _ = stress.judge(tmp_path, devices(), "pad", 3.63)
        assert case[:2] == first and gate.volts == pytest.approx(2.23, abs=1e-6)


def test_pad_below_vpad_max_fails(tmp_path):
    fill(tmp_path, special={("transmit_low", 0, "trk0"): {"v(pad)": 3.2}, ("transmit_low", 0, "trk1"): {"v(pad)": 3.2}})
    with pytest.raises(stress.StressError, match="not at vpad_max"):
        stress.judge(tmp_path, devices(), "pad", 3.63)


def test_start_states_that_disagree_fail(tmp_path):
    fill(tmp_path, special={("transmit_high", 15, "trk1"): {"v(mid)": 1.2}})
    with pytest.raises(stress.StressError, match="disagree"):
        stress.judge(tmp_path, devices(), "pad", 3.63)


def test_missing_case_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / stress.case_name("receive", 0, "trk1")).unlink()
    with pytest.raises(rawfile.RawError, match="no raw file"):
        stress.judge(tmp_path, devices(), "pad", 3.63)


def test_garbled_listing_fails(tmp_path):
    fill(tmp_path)
    shutil.copy(CASES / "garbled_listing.txt", tmp_path / stress.case_name("receive", 15, "trk0"))
    with pytest.raises(rawfile.RawError):
        stress.judge(tmp_path, devices(), "pad", 3.63)


def test_missing_node_fails(tmp_path):
    fill(tmp_path)
    write_raw(tmp_path / stress.case_name("receive", 0, "trk0"), {"v(pad)": 3.63, "v(vdd)": 1.62})
    with pytest.raises((rawfile.RawError, stress.StressError)):
        stress.judge(tmp_path, devices(), "pad", 3.63)


def test_command_exits_nonzero_on_a_missing_folder(tmp_path, capsys):
    assert stress.main([str(NETLIST), "--dir", str(tmp_path / "absent"), "--vpad-max", "3.63"]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_command_prints_the_figure(tmp_path, capsys):
    fill(tmp_path)
    assert stress.main([str(NETLIST), "--dir", str(tmp_path), "--vpad-max", "3.63"]) == 0
    assert "gate_voltage_max_v = 2.0100" in capsys.readouterr().out


def test_pad_nmos_drain_source_known_answer(tmp_path):
    fill(tmp_path, mid=0.4)
    _, worst = stress.pad_nmos_drain_source(tmp_path, devices(), "pad")
    assert worst.device == "xdut.xtop" and worst.volts == pytest.approx(3.23, abs=1e-6)


def test_pad_nmos_drain_source_worst_case_in_both_orders(tmp_path):
    both = [("receive", 0), ("transmit_low", 15)]
    for first, second in (both, both[::-1]):
        special = {(*first, start): {"v(mid)": 0.1} for start in stress.STARTS}
        special |= {(*second, start): {"v(mid)": 0.2} for start in stress.STARTS}
        fill(tmp_path, mid=1.0, special=special)
        case, worst = stress.pad_nmos_drain_source(tmp_path, devices(), "pad")
        assert case[:2] == first and worst.volts == pytest.approx(3.53, abs=1e-6)


def test_pad_nmos_drain_source_needs_a_pad_nmos(tmp_path):
    fill(tmp_path)
    with pytest.raises(stress.StressError, match="no NMOS"):
        stress.pad_nmos_drain_source(tmp_path, devices(), "vdd")
