"""make crossings: the target's order and the record it writes."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "doc" / "notes"))
import crossings  # noqa: E402

PUMP_TARGETS = ["all", "loop", "loop80", "dj-halfstep", "sweeps", "crossings", "signoff", "ring",
                "pump", "pumptran", "deadzone", "div", "bias", "outbuf", "pfd", "pfdearly",
                "pumpstart", "inject", "model", "logic"]


@pytest.mark.parametrize("target", PUMP_TARGETS)
def test_bench_targets_draw_the_pump_first(tmp_path, target):
    """make -n on a tree with no build folder: the pump is drawn before any simulation."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    out = subprocess.run(["make", "-n", target], cwd=tmp_path, capture_output=True, text=True,
                         check=True).stdout.splitlines()
    draw = [k for k, line in enumerate(out) if "layout/cp.py" in line]
    sims = [k for k, line in enumerate(out) if "signoff sim" in line or "signoff run" in line]
    assert sims, f"make -n {target} starts no simulation"
    assert draw and draw[0] < sims[0], f"make -n {target} simulates before drawing the pump"


def test_record_lists_every_row_with_its_verdict(capsys):
    assert crossings.main(["crossings.py", str(CASES)]) == 0
    text = capsys.readouterr().out
    assert "| bias | bias_iref | ss_cold | 13.3334 uA | missed |" in text
    assert "| bias | bias_power | ss_cold | 104.854 uW | met |" in text
    assert "| pfd | pfd_wide_toggle | | | not measured |" in text
    assert "Figures by verdict: met 1, missed 2, not measured 1." in text
    # corners in their fixed order, not the folder's
    assert text.index("## ss_cold") < text.index("## ff_hot")


def test_record_fails_on_no_runs(tmp_path):
    with pytest.raises(ValueError, match="no run logs"):
        crossings.main(["crossings.py", str(tmp_path)])


def test_record_fails_on_a_foreign_log(tmp_path):
    (tmp_path / "tt_bias.log").write_text("row bias_iref, met\n")
    with pytest.raises(ValueError, match="not named CORNER_BENCH"):
        crossings.main(["crossings.py", str(tmp_path)])


def test_record_fails_on_garbled_values(tmp_path):
    shutil.copy(CASES / "ss_cold_bias.log", tmp_path / "ss_cold_bias.log")
    (tmp_path / "ss_cold_bias" / "spec").mkdir(parents=True)
    (tmp_path / "ss_cold_bias" / "spec" / "values.csv").write_text("name,figure\nx,1\n")
    with pytest.raises(ValueError, match="unexpected columns"):
        crossings.main(["crossings.py", str(tmp_path)])
