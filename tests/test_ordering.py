"""Tests of the edge ordering figures."""

import numpy as np
import pytest

from lector_rail import ordering

VDD = 1.2


def ramp(time, start, high_before, width=40e-12):
    """A driver output that switches at start with a linear edge."""
    fraction = np.clip((time - start) / width, 0, 1)
    return VDD * (1 - fraction) if high_before else VDD * fraction


def waves_for(hold_fall, plate_fall, phi2_fall, phi2_plate_fall, strobe_rise, dem_move, output_close=1.0005e-6,
              output_open=3.0001e-6):
    """One phi1 end at 1 us and one phi2 end at 3 us, every other driver quiet."""
    time = np.linspace(0, 4e-6, 400001)
    waves = {name: np.zeros_like(time) for name in ordering.COLUMNS}
    waves["phi1"] = ramp(time, 1e-6, True) * (time > 0.5e-6)
    waves["hold"] = ramp(time, hold_fall, True) * (time > 0.5e-6)
    waves["closed"] = np.minimum(ramp(time, output_close, False), ramp(time, output_open, True)) * (time > 0.5e-6)
    waves["sel_p"] = ramp(time, plate_fall, True) * (time > 0.5e-6) * (time < 2e-6)
    waves["phi2"] = ramp(time, phi2_fall, True) * (time > 2.5e-6)
    waves["sel_n"] = ramp(time, phi2_plate_fall, True) * (time > 2.5e-6)
    waves["cmp_clk"] = ramp(time, strobe_rise, False)
    waves["to_a3"] = ramp(time, dem_move, False)
    return time, waves


def test_ordered_edges_read_their_margins():
    time, waves = waves_for(1.0e-6, 1.0002e-6, 3.0e-6, 3.0002e-6, 2.9999e-6, 3.0005e-6)
    margins = ordering.pair_margins(time, waves, VDD)
    assert margins["phi1_hold_before_plates"][0] == pytest.approx(200e-12, abs=2e-12)
    assert margins["phi1_plates_before_output"][0] == pytest.approx(300e-12, abs=2e-12)
    assert margins["phi2_sample_before_plates"][0] == pytest.approx(200e-12, abs=2e-12)
    assert margins["phi2_strobe_before_plates"][0] == pytest.approx(300e-12, abs=2e-12)
    assert margins["phi2_plates_before_dem"][0] == pytest.approx(300e-12, abs=2e-12)
    assert margins["phi2_sample_before_output"][0] == pytest.approx(100e-12, abs=2e-12)
    assert margins["phi2_output_before_plates"][0] == pytest.approx(100e-12, abs=2e-12)


def test_swapped_edges_read_negative():
    time, waves = waves_for(1.0002e-6, 1.0e-6, 3.0e-6, 2.9998e-6, 3.0001e-6, 2.9999e-6, output_close=0.9999e-6,
                            output_open=3.0003e-6)
    margins = ordering.pair_margins(time, waves, VDD)
    assert margins["phi1_hold_before_plates"][0] == pytest.approx(-200e-12, abs=2e-12)
    assert margins["phi1_plates_before_output"][0] == pytest.approx(-100e-12, abs=2e-12)
    assert margins["phi2_sample_before_plates"][0] == pytest.approx(-200e-12, abs=2e-12)
    assert margins["phi2_strobe_before_plates"][0] == pytest.approx(-300e-12, abs=2e-12)
    assert margins["phi2_plates_before_dem"][0] < -100e-12
    assert margins["phi2_sample_before_output"][0] == pytest.approx(200e-12, abs=2e-12)
    assert margins["phi2_output_before_plates"][0] == pytest.approx(-500e-12, abs=2e-12)


def test_output_switch_before_the_samples_reads_negative():
    time, waves = waves_for(1.0e-6, 1.0002e-6, 3.0e-6, 3.0002e-6, 3.0001e-6, 3.0005e-6, output_open=2.9997e-6)
    margins = ordering.pair_margins(time, waves, VDD)
    assert margins["phi2_sample_before_output"][0] == pytest.approx(-400e-12, abs=2e-12)
    assert margins["phi2_output_before_plates"][0] == pytest.approx(500e-12, abs=2e-12)


def test_output_switch_open_only_at_the_next_phi1_reads_the_wait():
    # closed over the gap slot, as when the output switch follows the auto-zero phase alone
    time, waves = waves_for(1.0e-6, 1.0002e-6, 3.0e-6, 3.0002e-6, 2.9999e-6, 3.0005e-6, output_open=3.9999e-6)
    margins = ordering.pair_margins(time, waves, VDD)
    assert margins["phi2_output_before_plates"][0] == pytest.approx(-999.7e-9, abs=2e-12)
    assert margins["phi2_sample_before_output"][0] == pytest.approx(999.9e-9, abs=2e-12)


def test_dem_waits_for_the_last_plate():
    time, waves = waves_for(1.0e-6, 1.0002e-6, 3.0e-6, 3.0002e-6, 2.9999e-6, 3.0005e-6)
    waves["t4_b"] = ramp(time, 3.0007e-6, True) * (time > 2.5e-6)
    margins = ordering.pair_margins(time, waves, VDD)
    assert margins["phi2_sample_before_plates"][0] == pytest.approx(200e-12, abs=2e-12)
    assert margins["phi2_plates_before_dem"][0] == pytest.approx(-200e-12, abs=2e-12)


def test_earliest_edge_is_taken_in_either_order():
    falls_late_first = np.array([5e-9, 1e-9])
    assert ordering.first_in(falls_late_first, 0, 10e-9) == 1e-9
    assert ordering.first_in(falls_late_first[::-1], 0, 10e-9) == 1e-9
    assert ordering.first_in(falls_late_first, 20e-9, 30e-9) is None


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ordering.read_drivers(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ordering.txt"
    path.write_text("1e-9 0.1 oops\n")
    with pytest.raises(ValueError):
        ordering.read_drivers(str(path))


def test_run_without_edges_fails(tmp_path):
    path = tmp_path / "ordering.txt"
    rows = [[k * 1e-9] + [item for _ in ordering.COLUMNS for item in (k * 1e-9, 0.0)] for k in range(20)]
    np.savetxt(path, np.array(rows)[:, :1 + 2 * len(ordering.COLUMNS) - 1])
    with pytest.raises(ValueError):
        ordering.main([str(path)])
