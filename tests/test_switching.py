import os

import pytest

from easvdr import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures(name):
    return measure.switching(os.path.join(CASES, name))


def test_gate_timing_on_both_switches():
    result = figures("switching_clean")
    assert result["toff_n_ns"] == pytest.approx(0.5, abs=0.03)
    assert result["landing_n_ns"] == pytest.approx(-0.2, abs=0.03)
    assert result["toff_p_ns"] == pytest.approx(-0.3, abs=0.03)
    assert result["landing_p_ns"] == pytest.approx(0.1, abs=0.03)
    assert result["gn_rises_per_cycle"] == 1.0
    assert result["gp_rises_per_cycle"] == 1.0
    assert result["quick_off_n"] == 0
    assert result["idrv_ua"] == pytest.approx(150, rel=0.01)
    assert result["sw_over_low_v"] == pytest.approx(0.05, abs=0.005)
    assert result["sw_over_high_v"] == pytest.approx(0.05, abs=0.005)


def test_extra_pulse_is_counted():
    result = figures("switching_double")
    assert result["gn_rises_per_cycle"] == 2.0
    assert result["quick_off_n"] == 3
    assert result["gp_rises_per_cycle"] == 1.0
    assert result["toff_n_ns"] == pytest.approx(0.5, abs=0.03)


def test_unsettled_current_fails():
    with pytest.raises(measure.MeasureError, match="off the output current"):
        figures("switching_search_off")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.switching(str(tmp_path))
