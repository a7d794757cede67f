"""Known answers of the offset bench on the circuit, at the typical corner (run by make offset-known)."""

import os
import re
import subprocess

import pytest

CONFIG = "signoff/lector_rail.toml"
SOURCE_UV = 50.0
# rhigh from int1 to vmid, which took the amplifier's gain from 62 to 46 dB at the typical corner
LOAD_SQUARES = 500
# OFFSET_CHOP_UV and OFFSET_LOADED_CHOP_UV hold int1 in its range at each gain while the front end's own
# offset in each chop state is large; they cancel after chopping.
CHOP_UV = os.environ.get("OFFSET_CHOP_UV", "0")
LOADED_CHOP_UV = os.environ.get("OFFSET_LOADED_CHOP_UV", "0")
RUNS = {
    "nominal": {"test_uv": 0, "chop_uv": CHOP_UV},
    "source": {"test_uv": SOURCE_UV, "chop_uv": CHOP_UV},
    "loaded": {"test_uv": 0, "load_squares": LOAD_SQUARES, "chop_uv": LOADED_CHOP_UV},
    "loaded_source": {"test_uv": SOURCE_UV, "load_squares": LOAD_SQUARES, "chop_uv": LOADED_CHOP_UV},
}
FIGURE = re.compile(r"([a-z0-9_]+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


def command(name, parameters):
    line = ["signoff", "sim", CONFIG, "offset", "--corner", "typical", "--samples", "0",
            "--out", f"build/signoff/offset_known_{name}"]
    for key, value in parameters.items():
        line += ["--at", f"{key}={value}"]
    return line


def figures_of(output):
    """Figures of the one run in a signoff sim output, as name: value."""
    lines = [line for line in output.splitlines() if line.startswith("offset typical")]
    if len(lines) != 1 or "residual_uv=" not in lines[0]:
        raise AssertionError(f"no figures in the run's output:\n{output}")
    return {name: float(value) for name, value in FIGURE.findall(lines[0].split(":", 1)[1])}


class Readings(dict):
    """Outputs of the runs, read into figures when a test asks for one."""

    def __missing__(self, name):
        raise KeyError(name)

    def __getitem__(self, name):
        return figures_of(dict.__getitem__(self, name))


@pytest.fixture(scope="module")
def readings():
    """Every run of RUNS, two at a time."""
    results = Readings()
    names = list(RUNS)
    for first in range(0, len(names), 2):
        running = {}
        for name in names[first:first + 2]:
            print(f"running {' '.join(command(name, RUNS[name]))}", flush=True)
            running[name] = subprocess.Popen(command(name, RUNS[name]), stdout=subprocess.PIPE,
                                             stderr=subprocess.STDOUT, text=True)
        for name, process in running.items():
            output = process.communicate()[0]
            print(output, flush=True)
            results[name] = output
    return results


def test_source_reads_its_value(readings):
    read = readings["source"]["residual_signed_uv"] - readings["nominal"]["residual_signed_uv"]
    assert read == pytest.approx(SOURCE_UV, rel=0.05)


def test_source_reads_its_value_at_low_gain(readings):
    read = readings["loaded_source"]["residual_signed_uv"] - readings["loaded"]["residual_signed_uv"]
    assert read == pytest.approx(SOURCE_UV, rel=0.05)


def test_load_lowers_the_gain(readings):
    assert readings["loaded"]["gain_db"] < readings["nominal"]["gain_db"] - 6


def test_no_source_reads_the_same_at_two_gains(readings):
    assert readings["loaded"]["residual_signed_uv"] == pytest.approx(readings["nominal"]["residual_signed_uv"],
                                                                     abs=2.0)
