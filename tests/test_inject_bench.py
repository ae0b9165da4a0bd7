"""Tuning bracket, scenario slices and figures of the inject bench."""

import importlib
import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Load the bench modules as signoff would start them
for name, value in (("SIGNOFF_DIR", str(ROOT / "build")), ("SIGNOFF_HEADER", "header.spice"),
                    ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8")):
    os.environ.setdefault(name, value)
sys.path.insert(0, str(ROOT / "benches"))
injring = importlib.import_module("injring")
inject = importlib.import_module("inject")


def test_bracket_finds_enclosing_levels():
    points = {0.85: 659e6, 0.75: 616e6, 0.55: 491e6}
    assert injring._bracket(points, 640e6) == ((0.75, 616e6), (0.85, 659e6))
    assert injring._bracket(points, 500e6) == ((0.55, 491e6), (0.75, 616e6))


def test_bracket_outside_is_none():
    points = {0.85: 659e6, 0.75: 616e6}
    assert injring._bracket(points, 700e6) is None
    assert injring._bracket(points, 600e6) is None


def test_reduced_jobs_keep_the_sets():
    assert inject.jobs_for(False, 1, 1) == [("offset", "640", None), ("offset", "800", None),
                                            ("align", "640", "0101"), ("align", "800", "1000")]


def test_full_slices_cover_every_job_once():
    slices = [inject.jobs_for(True, k, 17) for k in range(1, 18)]
    every = [job for part in slices for job in part]
    assert all(len(part) == 2 for part in slices)
    assert len(every) == len(set(every)) == 34
    assert sum(1 for job in every if job[0] == "offset") == 2


def test_job_length_orders_by_reference_periods():
    offset_640 = inject.job_length(("offset", "640", None), False)
    assert offset_640 == pytest.approx(19 / 80e6)
    assert inject.job_length(("align", "640", "0101"), False) == pytest.approx(21 / 80e6)
    assert inject.job_length(("offset", "800", None), False) < offset_640


def offset_result(late_dn, wrong=0, runts=0):
    return {"bad_windows": 1, "runts": runts, "timeouts": 0, "extra": 2, "wrong": wrong,
            "late_dn": late_dn, "off0": 100e-12}


def lines_of(jobs, results):
    return dict(line.split(" = ") for line in inject.figures(jobs, results))


def test_offset_figures_sum_and_take_the_worst_pulse():
    jobs = [("offset", "640", None), ("offset", "800", None)]
    for first, second in ((0.9e-9, 1.1e-9), (1.1e-9, 0.9e-9)):
        out = lines_of(jobs, {jobs[0]: offset_result(first, wrong=1),
                              jobs[1]: offset_result(second, runts=3)})
        assert out["offset_late_dn_max_ps"] == "1100.0"
        assert out["offset_extra_edges"] == "5"
        assert out["offset_extra_pulses"] == "4"
        assert out["offset_wrong_sign"] == "1"
        assert out["offset_zero_800_ps"] == "100.0"
        assert "align_releases" not in out


def test_align_figures_count_failures_and_skip_lost_releases():
    jobs = [("align", "640", "0101"), ("align", "800", "1000")]
    results = {jobs[0]: [(0.0, 2.5e-9, []), (0.0, math.nan, ["AL fell 0 times"])],
               jobs[1]: [(0.0, 24.7e-9, ["counts [4, 8, 8]"]), (0.0, 3.0e-9, [])]}
    out = lines_of(jobs, results)
    assert out == {"align_releases": "4", "align_failures": "2", "align_release_ns_max": "24.70"}


def test_missing_result_fails():
    jobs = [("offset", "640", None), ("align", "800", "1000")]
    with pytest.raises(KeyError):
        inject.figures(jobs, {jobs[0]: offset_result(1e-9)})
