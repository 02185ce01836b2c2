import shutil
from pathlib import Path

import numpy as np
import pytest

import nwell
import rawfile
import spicenet
from conftest import write_raw

CASES = Path(__file__).parent / "cases"
UP = [0.0, 1.0, 1.8, 2.2, 3.63]
SOURCE = UP + UP[-2::-1]


def devices():
    return spicenet.flatten(*spicenet.read([CASES / "nwell_pair.sp"]))


def fill(folder, well=None, shift=0.0, current=0.0, special=None):
    """Ramps up and down with the well at max(VDD, pad) unless told otherwise; shift is the probe's effect on the well."""
    well = well or [max(1.8, pad) for pad in SOURCE]
    count = len(SOURCE)
    for mode in nwell.MODES:
        levels = {"v(pad_src)": list(SOURCE), "v(pad)": list(SOURCE), "v(vdd)": [1.8] * count, "v(nw)": list(well),
                  "v(xdut.mid)": [0.2] * count, "i(vsense)": [current] * count}
        levels |= (special or {}).get(mode, {})
        write_raw(folder / nwell.case_name(mode, "0"), levels, count)
        levels["v(nw)"] = [value + shift for value in levels["v(nw)"]]
        write_raw(folder / nwell.case_name(mode, nwell.PROBE_NAME), levels, count)


def judge(folder):
    return nwell.judge(folder, devices(), 1.8, well="nw")


def test_sweeps_split_at_the_peak():
    parts = nwell.sweeps({"v(pad_src)": np.array(SOURCE + [0.0, 3.63])}, "v(pad_src)")
    assert list(parts["up"]) == [0, 1, 2, 3, 4] and list(parts["down"]) == [4, 5, 6, 7, 8]


def test_known_answer(tmp_path):
    well = [1.8, 1.8, 1.8, 1.95, 3.63, 2.2, 1.8, 1.8, 1.8]
    fill(tmp_path, well=well, shift=5e-3, current=-40e-9)
    figures = judge(tmp_path)
    assert figures["nw_tie_mohm"][0] == pytest.approx(0.5, rel=1e-3)
    assert figures["pad_current_max_na"][0] == pytest.approx(40, rel=1e-3)
    # receive counts everywhere, so the 2.2 V point with the well at 1.95 V sets the forward bias
    assert figures["forward_bias_max_v"][0] == pytest.approx(0.25, abs=1e-6)
    assert figures["band_forward_bias_v"][0] == pytest.approx(0.25, abs=1e-6)


def test_forward_bias_sign(tmp_path):
    fill(tmp_path, well=[1.8, 1.8, 2.1, 2.5, 3.9, 2.5, 2.1, 1.8, 1.8])
    assert judge(tmp_path)["forward_bias_max_v"][0] == pytest.approx(-0.27, abs=1e-6)


def test_gate_row_counts_transmit_up_to_the_oxide_limit(tmp_path):
    fill(tmp_path)
    figures = judge(tmp_path)
    # xdown's gate is at VDD and its drain at the pad, 1.83 V apart at 3.63 V; nothing passes 2.05 V, so no band
    assert figures["gate_voltage_max_v"][0] == pytest.approx(1.83, abs=1e-6)
    assert figures["contention_band_top_v"][0] == pytest.approx(2.05, abs=1e-9)
    assert figures["contention_band_top_over_vdd_v"][0] == pytest.approx(0.25, abs=1e-9)
    assert figures["band_gate_voltage_v"][0] == -np.inf


def mid_at(index, volts):
    levels = [0.2] * len(SOURCE)
    levels[index] = volts
    return {"v(xdut.mid)": levels}


def test_contention_band_known_answer(tmp_path):
    # xlow's gate sits at VSS, so its gate-drain voltage is the mid node: 2.3 V with the pad at 2.2 V
    fill(tmp_path, special={"transmit_high": mid_at(3, 2.3)})
    figures = judge(tmp_path)
    assert figures["contention_band_top_v"][0] == pytest.approx(2.2, abs=1e-9)
    assert figures["contention_band_top_over_vdd_v"][0] == pytest.approx(0.4, abs=1e-9)
    assert figures["band_gate_voltage_v"][0] == pytest.approx(2.3, abs=1e-6)
    assert figures["gate_voltage_max_v"][0] == pytest.approx(1.83, abs=1e-6)


def test_contention_band_top_in_both_orders(tmp_path):
    for high, low in ((mid_at(3, 2.3), mid_at(4, 2.4)), (mid_at(4, 2.4), mid_at(3, 2.3))):
        fill(tmp_path, special={"transmit_high": high, "transmit_low": low})
        figures = judge(tmp_path)
        assert figures["contention_band_top_v"][0] == pytest.approx(3.63, abs=1e-9)
        assert figures["band_gate_voltage_v"][0] == pytest.approx(2.4, abs=1e-6)


def test_transmit_below_the_oxide_limit_counts_in_the_gate_row(tmp_path):
    fill(tmp_path, special={"transmit_low": mid_at(2, 2.3)})
    figures = judge(tmp_path)
    assert figures["gate_voltage_max_v"][0] == pytest.approx(2.3, abs=1e-6)
    assert "transmit_low up, pad 1.80 V" in figures["gate_voltage_max_v"][1]
    assert figures["contention_band_top_v"][0] == pytest.approx(2.05, abs=1e-9)


def test_receive_never_sets_the_band(tmp_path):
    fill(tmp_path, special={"receive": mid_at(3, 2.3)})
    figures = judge(tmp_path)
    assert figures["gate_voltage_max_v"][0] == pytest.approx(2.3, abs=1e-6)
    assert figures["contention_band_top_v"][0] == pytest.approx(2.05, abs=1e-9)


def test_worst_direction_in_both_orders(tmp_path):
    high_up = [0, 0, 300e-9, 0, 0, 0, 100e-9, 0, 0]
    high_down = [0, 0, 100e-9, 0, 0, 0, 300e-9, 0, 0]
    for currents, direction in ((high_up, "up"), (high_down, "down")):
        fill(tmp_path, special={"receive": {"i(vsense)": currents}})
        value, where = judge(tmp_path)["pad_current_max_na"]
        assert value == pytest.approx(300, rel=1e-3) and where.startswith(f"receive {direction}")


def test_missing_sweep_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / nwell.case_name("transmit_low", nwell.PROBE_NAME)).unlink()
    with pytest.raises(rawfile.RawError):
        judge(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    fill(tmp_path)
    shutil.copy(CASES / "garbled_listing.txt", tmp_path / nwell.case_name("receive", "0"))
    with pytest.raises(rawfile.RawError):
        judge(tmp_path)


def test_pad_off_its_source_fails(tmp_path):
    fill(tmp_path, special={"transmit_high": {"v(pad)": [0.0, 1.0, 1.8, 0.0, 3.63, 2.2, 1.8, 1.0, 0.0]}})
    with pytest.raises(nwell.NwellError, match="with the source at"):
        judge(tmp_path)


def test_sweep_that_never_returns_fails(tmp_path):
    fill(tmp_path, special={"receive": {"v(pad_src)": [0.0, 1.0, 1.8, 2.2, 3.63, 3.63, 3.63, 3.63, 3.63]}})
    with pytest.raises(nwell.NwellError, match="ramp"):
        judge(tmp_path)


def test_transmit_band_tie_is_reported_apart(tmp_path):
    fill(tmp_path, shift=1e-3)
    for mode in ("transmit_high", "transmit_low"):
        well = [max(1.8, pad) for pad in SOURCE]
        probed = [value + (0.2 if pad > 2.0 else 1e-3) for value, pad in zip(well, SOURCE)]
        write_raw(tmp_path / nwell.case_name(mode, nwell.PROBE_NAME),
                  {"v(pad_src)": SOURCE, "v(pad)": SOURCE, "v(vdd)": [1.8] * len(SOURCE), "v(nw)": probed,
                   "v(xdut.mid)": [0.2] * len(SOURCE), "i(vsense)": [0.0] * len(SOURCE)}, len(SOURCE))
    figures = judge(tmp_path)
    assert figures["nw_tie_mohm"][0] == pytest.approx(0.1, rel=1e-3)
    assert figures["band_nw_tie_mohm"][0] == pytest.approx(20, rel=1e-3)
