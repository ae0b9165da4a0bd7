"""Report readers of the flow bench."""

from pathlib import Path

import pytest

from flow.report import (ReportError, corner_slacks, derate_pct, design_figures, route_violations,
                         worst_by_side)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_slow_corner_slacks():
    assert corner_slacks(text("timing_slow.rpt"), "slow") == (0.4125137329101562, 0.3215077184372189)


def test_fast_corner_keeps_a_negative_hold():
    setup, hold = corner_slacks(text("timing_fast.rpt"), "fast")
    assert setup == pytest.approx(2.906)
    assert hold == pytest.approx(-0.0213)


def test_corner_must_match():
    with pytest.raises(ReportError):
        corner_slacks(text("timing_slow.rpt"), "fast")


@pytest.mark.parametrize("name", ["timing_unconstrained.rpt", "timing_garbled.rpt",
                                  "timing_no_hold.rpt", "timing_ps.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ReportError):
        corner_slacks(text(name), "slow")


def test_empty_timing_report_fails():
    with pytest.raises(ReportError):
        corner_slacks("", "slow")


def test_each_side_takes_its_worse_library():
    slacks = {"slow_hot": (0.13, 0.35), "slow_cold": (-0.51, 0.41),
              "fast_cold": (2.30, 0.14), "fast_hot": (2.10, 0.15)}
    sides = {"slow_hot": "slow", "slow_cold": "slow", "fast_cold": "fast", "fast_hot": "fast"}
    assert worst_by_side(slacks, sides) == {"slow": (-0.51, 0.35), "fast": (2.10, 0.14)}


def test_every_listed_corner_must_be_timed():
    with pytest.raises(ReportError):
        worst_by_side({"slow_hot": (0.1, 0.1)}, {"slow_hot": "slow", "slow_cold": "slow"})


def test_derate_from_written_sdc():
    assert derate_pct(text("final.sdc")) == 5.0


def test_derate_takes_the_weakest():
    assert derate_pct(text("split.sdc")) == 3.0


@pytest.mark.parametrize("name", ["early_only.sdc", "no_derate.sdc", "objects.sdc"])
def test_missing_or_partial_derate_fails(name):
    with pytest.raises(ReportError):
        derate_pct(text(name))


def test_route_violations_add_antennas():
    assert route_violations(text("route.json")) == 5


@pytest.mark.parametrize("name", ["route_nocount.json", "route_noantenna.json", "route_garbled.json"])
def test_bad_route_reports_fail(name):
    with pytest.raises(ReportError):
        route_violations(text(name))


def test_design_figures_leave_out_fill_and_taps():
    assert design_figures(text("final.json")) == (1222, 14343.7)


def test_design_figures_need_every_area():
    with pytest.raises(ReportError):
        design_figures(text("final_noarea.json"))
    with pytest.raises(ReportError):
        design_figures("{}")
