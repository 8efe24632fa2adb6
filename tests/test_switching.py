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
    assert result["landing_n_last_ns"] == pytest.approx(-0.2, abs=0.03)
    assert result["gn_rises_per_cycle"] == 1.0
    assert result["gp_rises_per_cycle"] == 1.0
    assert result["quick_off_n"] == 0
    assert result["idrv_ua"] == pytest.approx(150, rel=0.01)
    assert result["search_cycles"] == 40


def test_excursions_at_turn_on_and_turn_off():
    result = figures("switching_clean")
    assert result["sw_on_n_v"] == pytest.approx(0.15, abs=0.005)
    assert result["sw_off_n_v"] == pytest.approx(0.40, abs=0.005)
    assert result["sw_on_p_v"] == pytest.approx(0.12, abs=0.005)
    assert result["sw_off_p_v"] == pytest.approx(0.22, abs=0.005)
    assert result["sw_over_low_v"] == pytest.approx(0.40, abs=0.005)
    assert result["sw_over_high_v"] == pytest.approx(0.22, abs=0.005)


def test_clean_case_has_no_late_or_strong_turn_off():
    result = figures("switching_clean")
    for name in ("n", "p"):
        assert result[f"late_share_{name}"] == 0
        assert result[f"late_{name}_ns"] == 0
        assert result[f"strong_off_{name}"] == 0


def test_hold_voltages():
    result = figures("switching_clean")
    assert result["hold_n_v"] == pytest.approx(1.1, abs=0.005)
    assert result["hold_p_v"] == pytest.approx(0.7, abs=0.005)


@pytest.mark.parametrize("name", ["switching_late", "switching_late_reversed"])
def test_late_landings_and_strong_turn_offs(name):
    result = figures(name)
    assert result["late_share_n"] == pytest.approx(0.25)
    assert result["late_share_p"] == pytest.approx(0.10)
    assert result["late_n_ns"] == pytest.approx(5 * 1.667 / 20, abs=0.01)
    assert result["late_p_ns"] == pytest.approx(2 * 1.556 / 20, abs=0.01)
    assert result["landing_n_ns"] == pytest.approx((15 * -0.2 + 5 * 4.0) / 20, abs=0.03)
    assert result["landing_n_late_ns"] == pytest.approx(4.0, abs=0.03)
    assert result["landing_p_late_ns"] == pytest.approx(4.0, abs=0.03)
    assert result["strong_off_n"] == 3
    assert result["strong_off_p"] == 1
    assert result["toff_n_ns"] == pytest.approx((17 * 0.5 - 3 * 12.0) / 20, abs=0.03)
    assert result["toff_n_late_ns"] == pytest.approx(0.5, abs=0.03)


@pytest.mark.parametrize("name", ["switching_late", "switching_late_reversed"])
def test_worst_excursion_in_either_order(name):
    result = figures(name)
    assert result["sw_on_n_v"] == pytest.approx(0.25, abs=0.005)
    assert result["sw_off_n_v"] == pytest.approx(0.60, abs=0.005)
    assert result["sw_on_p_v"] == pytest.approx(0.20, abs=0.005)
    assert result["sw_off_p_v"] == pytest.approx(0.35, abs=0.005)


def test_latest_landing_is_the_last_cycle():
    assert figures("switching_late")["landing_n_last_ns"] == pytest.approx(4.0, abs=0.03)
    assert figures("switching_late_reversed")["landing_n_last_ns"] == pytest.approx(-0.2, abs=0.03)


def test_first_landing_of_the_window_is_counted():
    result = figures("switching_window_edge")
    assert result["late_share_p"] == pytest.approx(0.05)
    assert result["landing_p_late_ns"] == pytest.approx(4.0, abs=0.03)
    assert result["gp_rises_per_cycle"] == 1.0


def test_extra_pulse_is_counted():
    result = figures("switching_double")
    assert result["gn_rises_per_cycle"] == 2.0
    assert result["quick_off_n"] == 20
    assert result["strong_off_n"] == 20
    assert result["gp_rises_per_cycle"] == 1.0
    assert result["toff_n_ns"] == pytest.approx(0.5, abs=0.03)


@pytest.mark.parametrize("name", ["switching_search_off", "switching_search_under"])
def test_unsettled_current_fails(name):
    with pytest.raises(measure.MeasureError, match="off the output current"):
        figures(name)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.switching(str(tmp_path))


def test_truncated_waveform_fails():
    with pytest.raises(measure.MeasureError, match="truncated"):
        figures("switching_truncated")


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        figures("switching_garbled")


def test_short_waveform_fails():
    with pytest.raises(measure.MeasureError, match="needs 20"):
        figures("switching_short")
