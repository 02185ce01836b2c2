import pytest

import plots


def test_resistances_are_read_in_code_order(tmp_path):
    log = tmp_path / "trim_pullup.log"
    log.write_text("\n".join(f"pullup code {code} ohm {50 - code}" for code in reversed(range(16))) + "\n")
    assert plots.resistances(log, "pullup")[:3] == [50.0, 49.0, 48.0]


def test_a_log_short_of_codes_fails(tmp_path):
    log = tmp_path / "trim_pullup.log"
    log.write_text("\n".join(f"pullup code {code} ohm {50 - code}" for code in range(15)) + "\n")
    with pytest.raises(plots.PlotError):
        plots.resistances(log, "pullup")


def test_a_missing_log_or_run_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.resistances(tmp_path / "absent.log", "pullup")
    with pytest.raises(plots.PlotError):
        plots.corner_folder(tmp_path, "trim", "tt_1v80_25c")


def test_a_deck_without_a_transient_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* no transient\n.control\nop\n.endc\n.end\n")
    with pytest.raises(plots.PlotError):
        plots.rerun(deck, "plot_run", ["v(pad)"])
