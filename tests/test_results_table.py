import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402

CONFIG = """
[[corner]]
name = "tt_1v80_25c"

[[corner]]
name = "ss_1v62_m40c"

[[spec]]
name = "delay"
figure = "transmit.delay_ns"
max = 4

[[spec]]
name = "margin"
figure = "receiver.margin_mv"
min = 150
corners = ["ss_1v62_m40c"]
samples = 2

[[spec]]
name = "leak"
figure = "leakage.current_na"
max = 1000
at = { vdd = [1.62, 1.98] }
"""


def write(run, bench, folder, log, text):
    path = run / "spec" / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "design.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    write(run, "transmit", "tt_1v80_25c", "command.log", "delay_ns = 1.25\n")
    write(run, "transmit", "ss_1v62_m40c", "command.log", "delay_ns = 2.5\n")
    write(run, "receiver", "ss_1v62_m40c", "run.log", "margin_mv = 300\n")
    write(run, "receiver", "ss_1v62_m40c_sample_1", "run.log", "margin_mv = 280\n")
    write(run, "receiver", "ss_1v62_m40c_sample_2", "run.log", "margin_mv = 290\n")
    for corner in ("tt_1v80_25c", "ss_1v62_m40c"):
        write(run, "leakage", corner, "run.log", "current_na = 9999\n")
        write(run, "leakage", corner + "_vdd_1.62", "run.log", "current_na = 30\n")
        write(run, "leakage", corner + "_vdd_1.98", "run.log", "current_na = 60\n")
    return config, run


def test_known_table(project):
    config, run = project
    lines = results_table.table(run, [config]).splitlines()
    assert lines[0] == "| row | limit | tt_1v80_25c | ss_1v62_m40c |"
    assert lines[2] == "| delay | at most 4 | 1.25 | 2.5 |"
    # the lowest sample of a min row, and no cell at a corner the row does not judge
    assert lines[3] == "| margin | at least 150 |  | 280 (3 runs) |"
    # only the supply variants of a row with at, the higher of the two for a max row
    assert lines[4] == "| leak | at most 1000 | 60 (2 runs) | 60 (2 runs) |"


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_a_max_row_in_both_orders(values):
    assert results_table.worst(list(values), {"name": "r", "max": 4}) == 3.0


@pytest.mark.parametrize("values", [(280.0, 300.0), (300.0, 280.0)])
def test_worst_of_a_min_row_in_both_orders(values):
    assert results_table.worst(list(values), {"name": "r", "min": 150}) == 280.0


def test_a_later_line_of_the_same_name_wins(project):
    config, run = project
    write(run, "transmit", "tt_1v80_25c", "command.log", "delay_ns = 9.0\ndelay_ns = 1.5\nnot a figure\n")
    assert "| delay | at most 4 | 1.5 | 2.5 |" in results_table.table(run, [config])


def test_a_missing_figure_fails(project):
    config, run = project
    write(run, "transmit", "ss_1v62_m40c", "command.log", "delay_ns = garbled\n")
    with pytest.raises(results_table.TableError, match="not printed"):
        results_table.table(run, [config])


def test_a_missing_run_fails_unless_pending(project, tmp_path):
    config, run = project
    text = config.read_text() + '\n[[spec]]\nname = "model"\nfigure = "model.error_pct"\nmax = 10\n'
    config.write_text(text)
    with pytest.raises(results_table.TableError, match="no run folder"):
        results_table.table(run, [config])
    pending = tmp_path / "pending"
    pending.write_text("design:spec:model  the model is not built yet\n")
    table = results_table.table(run, [config], results_table.pending_rows(pending))
    assert "| model | at most 10 | not run, pending | not run, pending |" in table


def test_a_garbled_configuration_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text("[[spec]\nname = ")
    assert results_table.main([str(tmp_path), str(config)]) == 1
    assert results_table.main([str(tmp_path), str(tmp_path / "none.toml")]) == 1
