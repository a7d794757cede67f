"""Tests of the mismatch record."""

import pytest

from lector_rail import mc

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dvbe_dem | 0.1 | 0.004 | % | typical seed 7 | 0.0001 | 0.004 | met |
"""


def write_run(tmp_path, name, text):
    folder = tmp_path / name / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(text)
    return str(tmp_path / name)


def test_tables_are_kept_as_they_came(tmp_path):
    folder = write_run(tmp_path, "dvbe", TABLE)
    out = tmp_path / "record.md"
    mc.main([str(out), f"dvbe, 100 seeds={folder}=signoff sim dvbe --samples 100"])
    text = out.read_text()
    assert "| dvbe_dem | 0.1 | 0.004 |" in text
    assert "signoff sim dvbe --samples 100" in text


def test_unfinished_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mc.read_table(str(tmp_path / "absent"))


def test_empty_table_fails(tmp_path):
    folder = write_run(tmp_path, "offset", "| Row | Limit |\n")
    with pytest.raises(ValueError):
        mc.read_table(folder)


def test_garbled_argument_fails(tmp_path):
    with pytest.raises(ValueError):
        mc.main([str(tmp_path / "record.md"), "no folder"])


def test_corner_summary_keeps_the_runs_that_read(tmp_path):
    folder = write_run(tmp_path, "offset", TABLE)
    runs = {"slow_cold_sample_1": "residual_uv = 45.5\n", "slow_cold_sample_2": "residual_uv = 73.0\n",
            "typical_sample_1": "offset: int1 left its linear range: 0.209 V from vmid\n", "typical_sample_2": None}
    for run, log in runs.items():
        run_folder = tmp_path / "offset" / "spec" / "offset" / run
        run_folder.mkdir(parents=True)
        if log is not None:
            (run_folder / "post.log").write_text("reading offset.txt\n" + log)
    out = tmp_path / "record.md"
    mc.main([str(out), f"offset={folder}=signoff sim offset=residual_uv"])
    text = out.read_text()
    assert "| slow_cold | 2 | 45.5 | 73 | 0 |  |" in text
    assert "| typical | 0 |  |  | 2 | offset: int1 left its linear range: 0.209 V from vmid |" in text
