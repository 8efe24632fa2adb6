import os

import pytest

from easvdr import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_ready_levels_are_recovered():
    figures = measure.bias_start(case("bias_ready"))
    assert figures["ready_rise_v"] == pytest.approx(1.62, abs=0.003)
    assert figures["ready_fall_v"] == pytest.approx(1.50, abs=0.003)


def test_bias_current_comes_from_the_plateau():
    figures = measure.bias_start(case("bias_ready"))
    assert figures["ibias_ua"] == pytest.approx(6.5, abs=0.05)


def test_gates_while_ready_is_low():
    figures = measure.bias_start(case("bias_ready"))
    assert figures["gn_max_absent_v"] == pytest.approx(0.05, abs=1e-6)
    assert figures["gp_low_absent_v"] == pytest.approx(0.2, abs=1e-6)


def test_ready_that_never_rises_fails():
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.bias_start(case("bias_ready_never"))


def test_ready_that_never_falls_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.bias_start(case("bias_ready_stuck"))


def test_truncated_waveform_is_rejected():
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.bias_start(case("bias_ready_truncated"))


def test_bias_after_the_return_is_the_smaller_current():
    assert measure.bias_return(case("bias_return_restart"))["ibias_ua"] == pytest.approx(8.0, abs=0.01)
    assert measure.bias_return(case("bias_return_ready_late"))["ibias_ua"] == pytest.approx(6.0, abs=0.01)


def test_ready_counts_only_while_the_bias_is_absent_and_vdda_is_up():
    assert measure.bias_return(case("bias_return_restart"))["ready_starved_ns"] == 0
    assert measure.bias_return(case("bias_return_ready_late"))["ready_starved_ns"] == pytest.approx(220, abs=15)


def test_dip_bottom():
    assert measure.bias_return(case("bias_return_restart"))["vdda_min"] == pytest.approx(0.66, abs=0.005)


def test_truncated_return_waveform_is_rejected():
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.bias_return(case("bias_return_truncated"))


def test_return_waveform_without_its_marker_fails():
    with pytest.raises(measure.MeasureError, match="marks no single stretch"):
        measure.bias_return(case("bias_return_unmarked"))
