import re
import subprocess
import sys
from pathlib import Path

import pytest

import trimtool

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
HEADER = ["# convention = current_into_pad_positive", "side,code,vdd_v,temp_c,vpad_v,current_a"]


def good(corner="tt"):
    return (CASES / f"trim_{corner}.csv").read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "part.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    status = trimtool.main([str(path)])
    out, err = capsys.readouterr()
    return status, out, err


def figures(out):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


def refused(path, capsys, *phrases):
    status, out, err = run(path, capsys)
    assert status != 0 and out == ""
    assert str(path) in err
    for phrase in phrases:
        assert phrase in err, err


def synthetic(pullup_ms, pulldown_ms):
    """A file from conductances in mS a code, at exactly 0.36 V offset."""
    lines = list(HEADER)
    for side, vpad, sign, siemens in (("pullup", 1.44, -1, pullup_ms), ("pulldown", 0.36, 1, pulldown_ms)):
        lines += [f"{side},{code},1.8,25,{vpad},{sign * 0.36e-3 * value!r}" for code, value in enumerate(siemens)]
    return lines


def conductances(base_ms, unit_ms):
    return [base_ms + unit_ms * code for code in range(16)]


def where(lines, side, code):
    """The line number and fields of one row."""
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[:2] == [side, str(code)]:
            return index, fields
    raise KeyError((side, code))


def change(lines, side, code, column, value):
    index, fields = where(lines, side, code)
    fields[HEADER[1].split(",").index(column)] = value
    lines[index] = ",".join(fields)
    return f"line {index + 1}:"


def negated(lines):
    out = []
    for line in lines:
        fields = line.split(",")
        if fields[0] in ("pullup", "pulldown"):
            fields[5] = fields[5][1:] if fields[5].startswith("-") else "-" + fields[5]
        out.append(",".join(fields))
    return out


# KNOWN ANSWERS

@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_bench_cases(corner, capsys):
    path = CASES / f"trim_{corner}.csv"
    bench = {name: float(value) for name, value in re.findall(r"(?m)^# bench_(\w+) = (\S+)$", path.read_text())}
    assert len(bench) == 4
    status, out, _ = run(path, capsys)
    result = figures(out)
    assert status == 0
    assert result["pu_code"] == bench["pu_code"] and result["pd_code"] == bench["pd_code"]
    assert result["rout_pullup_ohm"] == pytest.approx(bench["rout_pullup_ohm"], abs=2e-3)
    assert result["rout_pulldown_ohm"] == pytest.approx(bench["rout_pulldown_ohm"], abs=2e-3)


def test_synthetic_known_answer(tmp_path, capsys):
    # 10 + 3 mS a code reaches 25 mS (40 ohm) at code 5, and 7 + 2 mS a code at code 9
    path = write(tmp_path, synthetic(conductances(10.0, 3.0), conductances(7.0, 2.0)))
    status, out, _ = run(path, capsys)
    assert status == 0
    assert out == "pu_code = 5\nrout_pullup_ohm = 40.000\npd_code = 9\nrout_pulldown_ohm = 40.000\n"


def test_nearest_code_in_both_orders(tmp_path, capsys):
    base = [1e3 / value for value in conductances(5.0, 4.0)]
    for near, expected in (({4: 41.0, 5: 38.5}, 4), ({4: 41.5, 5: 39.0}, 5)):
        ohms = [near.get(code, value) for code, value in enumerate(base)]
        path = write(tmp_path, synthetic([1e3 / value for value in ohms], [1e3 / value for value in ohms]))
        status, out, _ = run(path, capsys)
        assert status == 0
        assert figures(out)["pu_code"] == expected and figures(out)["pd_code"] == expected
        assert figures(out)["rout_pullup_ohm"] == pytest.approx(near[expected])


def test_command_line():
    done = subprocess.run([sys.executable, "tools/trimtool.py", "tests/cases/trim_tt.csv"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "pu_code = " in done.stdout and "rout_pulldown_ohm = " in done.stdout


# SIDES AND SIGNS

def test_swapped_sides_fail(tmp_path, capsys):
    swap = {"pullup": "pulldown", "pulldown": "pullup"}
    relabelled = [",".join([swap.get(line.split(",")[0], line.split(",")[0])] + line.split(",")[1:]) for line in good()]
    first = next(index for index, line in enumerate(relabelled) if line.startswith("pull"))
    refused(write(tmp_path, relabelled), capsys, "pull-up and pull-down data swapped", f"line {first + 1}:")
    refused(write(tmp_path, negated(relabelled)), capsys, "pull-up and pull-down data swapped", f"line {first + 1}:")


def test_declared_other_convention_fails(tmp_path, capsys):
    lines = [line.replace("current_into_pad_positive", "current_out_of_pad_positive") for line in negated(good())]
    refused(write(tmp_path, lines), capsys, "current_out_of_pad_positive")


def test_flipped_signs_fail(tmp_path, capsys):
    refused(write(tmp_path, negated(good())), capsys, "current_into_pad_positive", "out of the pad positive",
            "every current")
    lines = good()
    index, _ = where(lines, "pulldown", 0)
    refused(write(tmp_path, lines[:index] + negated(lines[index:])), capsys, "current_into_pad_positive",
            "out of the pad positive", f"line {index + 1}:")


def test_undeclared_convention_fails(tmp_path, capsys):
    refused(write(tmp_path, [line for line in good() if "convention" not in line]), capsys, "no '# convention")


# GARBLED DATA

def test_missing_column_fails(tmp_path, capsys):
    lines = [",".join(fields[:3] + fields[4:]) if "," in line else line
             for line, fields in ((line, line.split(",")) for line in good())]
    refused(write(tmp_path, lines), capsys, "lacks column temp_c")


@pytest.mark.parametrize("column, value, phrase", [
    ("current_a", "-7.2e-3x", "is not a number"),
    ("code", "seven", "is not a number"),
    ("vdd_v", "1.62", "supply 1.62 V"),
    ("temp_c", "-40", "temperature -40 C"),
    ("temp_c", "27", "temperature 27 C"),
    ("current_a", "0", "zero current"),
    ("vpad_v", "1.2", "forced at 1.2 V"),
])
def test_bad_value_fails(tmp_path, capsys, column, value, phrase):
    lines = good()
    line = change(lines, "pullup", 7, column, value)
    refused(write(tmp_path, lines), capsys, phrase, line)


def test_other_supply_throughout_fails(tmp_path, capsys):
    lines = good()
    for code in range(16):
        change(lines, "pullup", code, "vdd_v", "1.62")
        change(lines, "pullup", code, "vpad_v", "1.26")
    refused(write(tmp_path, lines), capsys, "supply 1.62 V, not the trim supply 1.8 V")


def test_current_not_growing_fails(tmp_path, capsys):
    lines = good()
    six, seven = where(lines, "pulldown", 6)[1][5], where(lines, "pulldown", 7)[1][5]
    change(lines, "pulldown", 6, "current_a", seven)
    line = change(lines, "pulldown", 7, "current_a", six)
    refused(write(tmp_path, lines), capsys, "pulldown code 7", line)


def test_duplicate_code_fails(tmp_path, capsys):
    lines = good()
    index, _ = where(lines, "pullup", 3)
    lines.insert(index + 1, lines[index])
    refused(write(tmp_path, lines), capsys, "pullup code 3 repeated", f"line {index + 2}:")


@pytest.mark.parametrize("cut, phrase", [
    (lambda lines: lines[:-1] + [lines[-1][:12]], "cut short"),
    (lambda lines: lines[:-3], "pulldown code 13, 14, 15 missing"),
    (lambda lines: [line for line in lines if not line.startswith("pullup,7,")], "pullup code 7 missing"),
    (lambda lines: [line for line in lines if not line.startswith("pulldown")], "no pulldown rows"),
    (lambda lines: [line for line in lines if not line.startswith("pull")], "no pullup rows"),
    (lambda lines: [line for line in lines if line.startswith("#")], "no header line"),
])
def test_truncated_file_fails(tmp_path, capsys, cut, phrase):
    refused(write(tmp_path, cut(good())), capsys, phrase)


def test_missing_and_empty_files_fail(tmp_path, capsys):
    refused(tmp_path / "absent.csv", capsys, "no such file")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    refused(empty, capsys, "empty file")
