"""Planted calibration bugs against the calibration tests"""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# each planted bug, and the tests that must fail on it
FAULTS = {
    "calibration_t0_swapped": ["test_gain_point_away_from_t0"],
    "calibration_alpha1_sign": ["test_temperature_polynomial_at_both_ends", "test_offset_free_part_is_left_unchanged",
                                "test_gain_point_takes_the_part_sensitivity"],
    "calibration_zero_point_skipped": ["test_zero_point_removes_offset"],
    "calibration_missing_bits_t": ["test_missing_bitstream_is_refused_at_reading",
                                   "test_garbled_bitstream_is_refused_and_changes_nothing[read-bits_t missing]"],
    "calibration_zero_point_unipolar": ["test_offset_free_part_is_left_unchanged"],
}


def copy_project(folder):
    shutil.copytree(ROOT / "lector_rail", folder / "lector_rail", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "test_calibration.py", folder / "tests")


def run_tests(folder):
    """Outcome of every calibration test in the copy, by name."""
    report = folder / "report.xml"
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={report}",
                             "tests/test_calibration.py"], cwd=folder, capture_output=True, text=True)
    if not report.is_file():
        pytest.fail(f"the calibration tests left no report:\n{result.stdout}\n{result.stderr}")
    outcomes = {}
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcomes[case.get("name")] = "failed" if failed else "skipped" if skipped else "passed"
    if not outcomes:
        pytest.fail(f"the calibration tests ran no case:\n{result.stdout}\n{result.stderr}")
    return result.returncode, outcomes


def test_unpatched_copy_passes(tmp_path):
    print("running the calibration tests on an unpatched copy")
    copy_project(tmp_path)
    code, outcomes = run_tests(tmp_path)
    failed = sorted(name for name, outcome in outcomes.items() if outcome != "passed")
    assert code == 0 and not failed, f"the unpatched copy fails {failed}"


def test_every_calibration_patch_is_listed():
    found = sorted(path.stem for path in (ROOT / "tests" / "faults").glob("calibration_*.patch"))
    assert found == sorted(FAULTS)


@pytest.mark.parametrize("fault", list(FAULTS))
def test_planted_bug_fails_its_tests(tmp_path, fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug: "), f"{patch.name} does not say that it is a deliberate test bug"

    print(f"applying {patch.name} to a copy")
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}\n{applied.stderr}"

    code, outcomes = run_tests(tmp_path)
    failed = sorted(name for name, outcome in outcomes.items() if outcome == "failed")
    print(f"{fault}: {len(failed)} of {len(outcomes)} calibration tests fail")
    for name in failed:
        print(f"  {name}")
    assert code != 0
    missing = [name for name in FAULTS[fault] if outcomes.get(name) != "failed"]
    assert not missing, f"{fault} leaves these tests passing: {missing}"
