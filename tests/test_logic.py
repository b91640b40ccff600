"""Known-answer tests of texvell.logic's reading of the Icarus benches."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Import the package from this checkout whatever the working folder
sys.path.insert(0, str(ROOT))

from texvell.logic import (  # noqa: E402
    MODE_FIGURES,
    SWEEP_FIGURES,
    LogicError,
    combine,
    format_figure,
    parse,
    run_folder,
)


def sweep_text(**values):
    figures = {name: 0 for name in SWEEP_FIGURES} | values
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_parse_reads_figures_and_details():
    text = ("miss: clock 40 MHz, case seed 12, kind 0 (spread), chose 3, excess 0.4 %\n\n"
            + sweep_text(logic_cases=504, logic_worst_excess_pct="0.412", logic_search_us_max="121.79"))
    figures, details = parse(text, SWEEP_FIGURES)
    assert figures["logic_cases"] == 504
    assert figures["logic_worst_excess_pct"] == pytest.approx(0.412)
    assert figures["logic_search_us_max"] == pytest.approx(121.79)
    assert details == ["miss: clock 40 MHz, case seed 12, kind 0 (spread), chose 3, excess 0.4 %"]


def test_parse_reads_the_mode_figures():
    text = "".join(f"{name} = 0\n" for name in MODE_FIGURES)
    figures, details = parse(text, MODE_FIGURES)
    assert set(figures) == set(MODE_FIGURES)
    assert details == []


@pytest.mark.parametrize("text, message", [
    (sweep_text() + "VCD info: dumpfile waves.vcd opened\n", "unparsed line"),
    (sweep_text() + "tuner.sv:40: $finish called at 1000 (1fs)\n", "unparsed line"),
    (sweep_text() + "logic_cases = 3\n", "printed twice"),
    (sweep_text() + "logic_other = 3\n", "unexpected figure"),
    (sweep_text(logic_errors="nan"), "unparsed line"),
    (sweep_text(logic_errors="x"), "unparsed line"),
    (sweep_text().replace("logic_misses = 0\n", ""), "missing logic_misses"),
    ("", "missing logic_cases"),
])
def test_parse_refuses(text, message):
    with pytest.raises(LogicError, match=message):
        parse(text, SWEEP_FIGURES)


def test_combine_sums_counts_and_takes_worst_figures():
    runs = {
        24: parse(sweep_text(logic_cases=502, logic_misses=1, logic_worst_excess_pct="0.2",
                             logic_search_us_max="178.5", logic_trials_max=6), SWEEP_FIGURES)[0],
        60: parse(sweep_text(logic_cases=502, logic_misses=4, logic_worst_excess_pct="0.9",
                             logic_search_us_max="85.0", logic_trials_max=5), SWEEP_FIGURES)[0],
    }
    figures = combine(runs)
    assert figures["logic_cases"] == 1004
    assert figures["logic_misses"] == 5
    assert figures["logic_worst_excess_pct"] == pytest.approx(0.9)
    assert figures["logic_search_us_max"] == pytest.approx(178.5)
    assert figures["logic_trials_max"] == 6
    assert figures["logic_misses_24mhz"] == 1
    assert figures["logic_search_us_max_60mhz"] == pytest.approx(85.0)
    assert list(figures)[:len(SWEEP_FIGURES)] == list(SWEEP_FIGURES)


def test_combine_refuses_no_run():
    with pytest.raises(LogicError):
        combine({})


def test_format_figure():
    assert format_figure("logic_cases", 1512.0) == "logic_cases = 1512"
    assert format_figure("logic_worst_excess_pct", 1.2434) == "logic_worst_excess_pct = 1.243"
    assert format_figure("logic_search_us_max_24mhz", 177.931) == "logic_search_us_max_24mhz = 177.93"


def test_run_folder_is_signoff_dir_when_set(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run_folder() == tmp_path / "run"
    assert (tmp_path / "run").is_dir()
