"""scripts/approximate.awk on small ngspice logs from tests/cases/approximate."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "approximate.awk"
CASES = ROOT / "tests" / "cases" / "approximate"


def listed(*logs):
    result = subprocess.run(["awk", "-f", str(SCRIPT), *map(str, logs)],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout.splitlines()


def test_lists_only_the_analysis_whose_own_operating_point_was_a_transient():
    # code 1's search before its markers went by transient as well; only the
    # note between the markers counts
    log = CASES / "marked.log"
    assert listed(log) == (0, [f"{log}: code 1"])


def test_unlabelled_deck_is_listed_by_file():
    log = CASES / "unlabelled.log"
    assert listed(log) == (0, [str(log)])


def test_missing_log_fails():
    code, _ = listed(CASES / "absent.log")
    assert code != 0
