import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "offset_spread.py"


def sample(root, corner, number, text):
    folder = root / "spec" / "offset" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)
    return folder


def run(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root)], capture_output=True, text=True)


def test_statistics(tmp_path):
    for number, (lp, bp) in enumerate([(1.0, -1.0), (3.0, -3.0), (5.0, -5.0)], start=1):
        sample(tmp_path, "tt", number, f"offset_mv = {lp}\nbp_offset_mv = {bp}\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("tt ")]
    assert lines[0][:5] == ["tt", "offset_mv", "3", "3.000", "2.000"]
    assert lines[0][5:8] == ["-3.000", "9.000", "9.000"]
    assert lines[1][3] == "-3.000"


def test_sample_without_figure_is_listed_and_fails(tmp_path):
    sample(tmp_path, "ss_cold", 1, "offset_mv = 1\nbp_offset_mv = 2\n")
    sample(tmp_path, "ss_cold", 2, "offset_mv = 2\nbp_offset_mv = 3\n")
    folder = sample(tmp_path, "ss_cold", 3, None)
    (folder / "run.log").write_text("Note: x\nError: Transient op failed, timestep too small\n")
    result = run(tmp_path)
    assert result.returncode == 1
    counts = [line.split()[2] for line in result.stdout.splitlines() if line.startswith("ss_cold ")]
    assert counts == ["2", "2"]
    assert "no figure: ss_cold sample 3, left out above: Error: Transient op failed" in result.stdout


def test_unparsed_line_fails(tmp_path):
    sample(tmp_path, "tt", 1, "offset_mv = 1\nbp_offset_mv = 2\n")
    sample(tmp_path, "tt", 2, "offset_mv: 1\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "unparsed line" in result.stderr


def test_missing_sample_folder_fails(tmp_path):
    sample(tmp_path, "tt", 1, "offset_mv = 1\nbp_offset_mv = 2\n")
    sample(tmp_path, "tt", 3, "offset_mv = 1\nbp_offset_mv = 2\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "lacks samples [2]" in result.stderr


def test_no_samples_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
