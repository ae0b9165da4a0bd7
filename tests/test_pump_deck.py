"""Pump bench control section on a stand-in pump with known currents."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "pump.sp"

# Stand-in pump: UP sources 30 uA into VCP, DN sinks 29 uA, each scaled by the ICP code
# (code + 1) / 4, so code 3 gives exactly those currents
STAND_IN = """
.subckt cp UP UPB DN DNB VCP IREF T4 T3 T2 T1 T0 I2 I1 I0 HOLD VHOLD VDD VSS
Bu VDD VCP I = 30u * v(UP) / 1.8 * (1 + v(I0) / 1.8 + 2 * v(I1) / 1.8 + 4 * v(I2) / 1.8) / 4
Bd VCP VSS I = 29u * v(DN) / 1.8 * (1 + v(I0) / 1.8 + 2 * v(I1) / 1.8 + 4 * v(I2) / 1.8) / 4
Rl VDD VSS 10k
Ri IREF VSS 1k
Rh VHOLD VSS 1meg
.ends cp
"""

MISMATCH = (30 - 29) / 29.5 * 100

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def run_deck(tmp_path, header, stand_in=STAND_IN):
    """Run the pump deck behind HEADER and the stand-in pump; return its printed figures."""
    lines = DECK.read_text().splitlines()
    text = "\n".join([lines[0], header, stand_in] + lines[1:]) + "\n"
    deck = tmp_path / "pump_test.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    output = done.stdout + done.stderr
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, output, figures


@needs_ngspice
def test_nominal_run_prints_every_figure(tmp_path):
    print("nominal run of the pump deck")
    code, _, figures = run_deck(tmp_path, ".param vdd=1.8 vout=0.85 MC_MM_SWITCH=0")
    assert code == 0
    assert figures["mismatch_pct"] == pytest.approx(MISMATCH, rel=1e-4)
    assert figures["iup_ua"] == pytest.approx(30, rel=1e-4)
    assert figures["idn_ua"] == pytest.approx(29, rel=1e-4)
    assert figures["icp0_ua"] == pytest.approx(29.5 / 4, rel=1e-4)
    assert figures["icp7_ua"] == pytest.approx(29.5 * 2, rel=1e-4)
    assert len(figures) == 18


@needs_ngspice
def test_sample_run_prints_mismatch_alone(tmp_path):
    print("mismatch sample run of the pump deck")
    code, _, figures = run_deck(tmp_path, ".param vdd=1.8 vout=0.85 MC_MM_SWITCH=1")
    assert code == 0
    assert list(figures) == ["mismatch_pct"]
    assert figures["mismatch_pct"] == pytest.approx(MISMATCH, rel=1e-4)


@needs_ngspice
def test_swapped_currents_flip_the_sign(tmp_path):
    print("sample run with UP and DN currents swapped")
    swapped = STAND_IN.replace("30u", "up").replace("29u", "30u").replace("up *", "29u *")
    code, _, figures = run_deck(tmp_path, ".param vdd=1.8 vout=0.85 MC_MM_SWITCH=1", swapped)
    assert code == 0
    assert figures["mismatch_pct"] == pytest.approx(-MISMATCH, rel=1e-4)


@needs_ngspice
def test_missing_run_kind_prints_nothing(tmp_path):
    print("pump deck without MC_MM_SWITCH")
    _, output, figures = run_deck(tmp_path, ".param vdd=1.8 vout=0.85")
    assert "mismatch_pct" not in figures
    assert re.search(r"error", output, re.I)
