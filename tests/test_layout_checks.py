"""Own layout checks (layout/rules.py, layout/rings.py) on small layouts from tests/cases/layout."""
import pathlib
import shlex
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
CASES = sorted((ROOT / "tests" / "cases" / "layout").glob("*.txt"))

sys.path.insert(0, str(LAYOUT))
import klayout.db as db  # noqa: E402
from rules import LAYERS  # noqa: E402


def build(case, gds):
    """Writes the case's rectangles and labels to gds; returns the check's command and the expectation."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    command = expect = None
    for number, line in enumerate(case.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "check":
                command = words[1:]
            elif words[0] == "expect" and words[1] in ("pass", "fail"):
                expect = words[1:]
            elif words[0] == "label" and len(words) == 5:
                index = layout.layer(*LAYERS[words[1] + ".text"])
                top.shapes(index).insert(db.DText(words[2], float(words[3]), float(words[4])))
            elif len(words) == 5:
                index = layout.layer(*LAYERS[words[0]])
                top.shapes(index).insert(db.DBox(*map(float, words[1:])))
            else:
                raise ValueError("unknown line")
        except (KeyError, ValueError, IndexError) as error:
            raise ValueError(f"{case.name}:{number}: cannot read '{line}' ({error})")
    if not command or not expect:
        raise ValueError(f"{case.name}: needs a check line and an expect line")
    layout.write(str(gds))
    return command, expect


def run(script, *arguments):
    return subprocess.run([sys.executable, str(LAYOUT / script), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    gds = tmp_path / "case.gds"
    command, expect = build(case, gds)
    result = run(command[0], gds, *command[1:])
    shown = f"{shlex.join(command)}\n{result.stdout}{result.stderr}"
    if expect[0] == "pass":
        assert result.returncode == 0, shown
        assert "pass" in result.stdout.splitlines()[-1], shown
    else:
        assert result.returncode == 1, shown
        assert any(expect[1] in line for line in result.stdout.splitlines()[:-1]), shown


def test_cases_cover_each_rule():
    names = {case.stem for case in CASES}
    for prefix in ("lu_b", "m1_wide", "m2_wide", "m1_ten", "tm2_wide", "ring"):
        assert any(name.startswith(prefix) and "pass" in name for name in names), prefix
        assert any(name.startswith(prefix) and "fail" in name for name in names), prefix


def test_unreadable_case_line(tmp_path):
    case = tmp_path / "bad.txt"
    case.write_text("check rules.py\nexpect pass\nMetal9 0 0 1 1\n")
    with pytest.raises(ValueError):
        build(case, tmp_path / "bad.gds")


@pytest.mark.parametrize("script", ["rules.py", "rings.py"])
def test_missing_gds_fails(script, tmp_path):
    result = run(script, tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "cannot check" in result.stdout


@pytest.mark.parametrize("script", ["rules.py", "rings.py"])
def test_unreadable_gds_fails(script, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = run(script, gds)
    assert result.returncode == 2
    assert "cannot check" in result.stdout


@pytest.mark.parametrize("script", ["rules.py", "rings.py"])
def test_empty_cell_fails(script, tmp_path):
    layout = db.Layout()
    layout.create_cell("EMPTY")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    result = run(script, gds)
    assert result.returncode == 2
    assert "empty" in result.stdout


def test_picture(tmp_path):
    gds = tmp_path / "case.gds"
    build(ROOT / "tests" / "cases" / "layout" / "ring_pass.txt", gds)
    picture = tmp_path / "case.png"
    result = run("picture.py", gds, picture)
    assert result.returncode == 0, result.stdout + result.stderr
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_missing_gds_fails(tmp_path):
    result = run("picture.py", tmp_path / "missing.gds", tmp_path / "missing.png")
    assert result.returncode != 0
    assert not (tmp_path / "missing.png").exists()
