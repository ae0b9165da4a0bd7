"""Result parsing of the logic bench."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

LINE = ("reset, no clock: band 0000 trim 00000 icp 011 hlev 01 hold 1 inj 0 align 0 en 0 "
        "locked 0 lol 0 cal_done 0 cal_fail 0 rdata 00000101: {} unknown")


def report(counts, checks=None, total=None):
    lines = [LINE.format(c) for c in counts]
    lines.append(f"reset_checks = {len(counts) if checks is None else checks}")
    lines.append(f"reset_unknowns = {sum(counts) if total is None else total}")
    return "\n".join(lines) + "\n"


def test_clean_reset_reads_zero():
    assert logic_bench.parse_reset(report([0, 0, 0])) == 0


def test_unknowns_are_summed():
    assert logic_bench.parse_reset(report([0, 3, 2])) == 5


def test_total_must_match_checks():
    with pytest.raises(RuntimeError):
        logic_bench.parse_reset(report([0, 3], total=0))


def test_missing_check_lines_fail():
    with pytest.raises(RuntimeError):
        logic_bench.parse_reset(report([0, 0], checks=3))


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", "garbled\nreset_checks = x\n",
                                  report([])])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(RuntimeError):
        logic_bench.parse_reset(text)
