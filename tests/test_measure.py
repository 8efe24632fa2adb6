import os

import pytest

from easvdr import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_divider_efficiency():
    figures = measure.steady(case("divider"))
    assert figures["pce_pct"] == pytest.approx(75.0, abs=0.3)
    assert figures["vin_peak"] == pytest.approx(1.5, abs=0.01)


def test_reversed_current_sign_is_caught():
    with pytest.raises(measure.MeasureError, match="reversed current sign"):
        measure.steady(case("reversed_sign"))


def test_truncated_waveform_is_rejected():
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.steady(case("truncated"))


def test_short_waveform_is_rejected():
    with pytest.raises(measure.MeasureError, match="needs 10"):
        measure.steady(case("short"))


def test_drifting_output_is_rejected():
    with pytest.raises(measure.MeasureError, match="not in steady state"):
        measure.steady(case("drifting"))


def test_missing_waveform_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.coldstart(case("divider"))


@pytest.mark.parametrize("name, worse, better", [("reverse_n_worse", "reverse_n_pct", "reverse_p_pct"),
                                                  ("reverse_p_worse", "reverse_p_pct", "reverse_n_pct")])
def test_reverse_share_takes_the_worse_path(name, worse, better):
    figures = measure.steady(case(name))
    assert figures["reverse_pct"] == pytest.approx(2.0, abs=0.2)
    assert figures["reverse_pct"] == figures[worse]
    assert figures[better] == pytest.approx(1.0, abs=0.15)


def test_reverse_split_by_window():
    turn_on = measure.steady(case("reverse_n_worse"))
    assert turn_on["reverse_turn_on_pct"] == pytest.approx(2.0, abs=0.2)
    assert turn_on["reverse_end_pct"] < 0.2
    end = measure.steady(case("reverse_p_worse"))
    assert end["reverse_end_pct"] == pytest.approx(2.0, abs=0.3)
    assert end["reverse_turn_on_pct"] < 0.5


def test_iq_adds_vdda_and_sense():
    figures = measure.steady(case("iq_split"))
    assert figures["iq_ua"] == pytest.approx(130.0, abs=2.0)


def test_coldstart_crest_crossing_does_not_count():
    figures = measure.coldstart(case("coldstart_crest"))
    assert figures["cycles"] > 200
    assert figures["cycles"] == pytest.approx(232, abs=3)


def test_return_crest_does_not_count():
    figures = measure.coldstart(case("coldstart_crest"))
    assert figures["return_cycles"] == pytest.approx(47, abs=2)
    assert figures["vout_off_min"] == pytest.approx(0.9, abs=0.01)


def test_return_that_never_holds_counts_the_whole_run():
    figures = measure.coldstart(case("coldstart_no_restart"))
    assert figures["return_cycles"] == 260


def test_return_run_that_ends_before_the_hold_fails():
    with pytest.raises(measure.MeasureError, match="needs 60"):
        measure.coldstart(case("coldstart_return_short"))


def test_coldstart_without_field_record_fails(tmp_path):
    for name in ("search.txt", "coldstart.txt"):
        (tmp_path / name).write_text(open(os.path.join(case("coldstart_crest"), name)).read())
    with pytest.raises(measure.MeasureError, match="field.txt: missing"):
        measure.coldstart(str(tmp_path))


def test_cycles_to_hold():
    assert measure.cycles_to_hold([1, 2, 3, 3, 3], 2.5) == 2
    assert measure.cycles_to_hold([3, 1, 3, 1, 3], 2.5) == 4
    assert measure.cycles_to_hold([3, 3, 3], 2.5) == 0
    assert measure.cycles_to_hold([1, 1, 1], 2.5) == 3


def test_garbled_line_fails(tmp_path):
    (tmp_path / "search.txt").write_text(open(os.path.join(case("divider"), "search.txt")).read())
    lines = open(os.path.join(case("divider"), "steady.txt")).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "steady.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.steady(str(tmp_path))


def test_search_that_missed_fails(tmp_path):
    text = open(os.path.join(case("divider"), "search.txt")).read().replace("4.000000e-03", "1.500000e-02")
    (tmp_path / "search.txt").write_text(text)
    (tmp_path / "steady.txt").write_text(open(os.path.join(case("divider"), "steady.txt")).read())
    with pytest.raises(measure.MeasureError, match="EMF search"):
        measure.steady(str(tmp_path))


@pytest.mark.parametrize("name", ["steady_search_under", "steady_search_over"])
def test_steady_search_off_target_fails(name):
    with pytest.raises(measure.MeasureError, match="off the asked input peak after 6 runs"):
        measure.steady(case(name))


def test_coldstart_search_off_target_withholds_the_cold_figures():
    figures = measure.coldstart(case("coldstart_search_off"))
    assert "cycles" not in figures and "vout_max" not in figures
    assert "-1.50% off the asked input peak" in figures.problems[0]
    assert figures["return_cycles"] == pytest.approx(47, abs=2)


def test_return_off_target_withholds_the_return_figures():
    figures = measure.coldstart(case("coldstart_return_off"))
    assert "return_cycles" not in figures
    assert "+1.67% off" in figures.problems[0]
    assert figures["cycles"] == pytest.approx(232, abs=3)


def test_coldstart_with_both_parts_off_target_fails(tmp_path):
    for name in ("coldstart.txt", "field.txt"):
        (tmp_path / name).write_text(open(os.path.join(case("coldstart_return_off"), name)).read())
    (tmp_path / "search.txt").write_text(open(os.path.join(case("coldstart_search_off"), "search.txt")).read())
    with pytest.raises(measure.MeasureError, match="search ended .* input peak"):
        measure.coldstart(str(tmp_path))


def test_search_record_is_printed():
    figures = measure.steady(case("divider"))
    assert figures["search_runs"] == 2
    assert figures["search_cycles"] == 62
    figures = measure.coldstart(case("coldstart_crest"))
    assert figures["search_runs"] == 3
    assert figures["search_cycles"] == 33


def test_passive_held_current():
    figures = measure.passive_held(case("passive_held"))
    assert figures["iout_ma"] == pytest.approx(3 / 3.14159265, rel=0.01)
    assert figures["current_ratio"] == pytest.approx(3 / 3.14159265 / 1.8, rel=0.01)
    assert figures["vin_peak"] == pytest.approx(1.6, abs=0.01)
    assert figures["emf"] == 1.9


def test_passive_held_short_waveform_is_rejected():
    with pytest.raises(measure.MeasureError, match="needs 10"):
        measure.passive_held(case("passive_held_short"))
