# ------------------------------------------------------------------------------
# test_tone_measure.py   tone, THD and tap gain on synthetic transients
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "tone_measure" / "run.sp"
DEFAULTS = {"ftone": 1e6, "amp": 0.1, "h2": 0, "h3": 0, "ih3": 0, "gain": -0.98, "phase": 0, "th3": 0}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run(tmp_path, drop=None, **params):
    values = {**DEFAULTS, **params}
    text = DECK.read_text()
    text = re.sub(r"^\.param ftone=.*$", ".param " + " ".join(f"{k}={v}" for k, v in values.items()),
                  text, count=1, flags=re.M)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return output, figures


# ------------------------------------------------------------------------------
# Tone and THD
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amp", [0.05, 0.2])
def test_fundamental_peak(tmp_path, amp):
    _, figures = run(tmp_path, amp=amp)
    assert figures["h1"] == pytest.approx(amp, rel=2e-3)


@pytest.mark.parametrize("h2, h3, thd", [(0, 0.01, 0.01), (0.006, 0.008, 0.01), (0.02, 0, 0.02)])
def test_output_thd(tmp_path, h2, h3, thd):
    _, figures = run(tmp_path, h2=h2, h3=h3)
    assert figures["thd"] == pytest.approx(thd, rel=0.02)


def test_current_thd_kept_apart(tmp_path):
    _, figures = run(tmp_path, ih3=0.005, th3=0.012)
    assert figures["ithd"] == pytest.approx(0.5, rel=0.02)
    assert figures["tthd"] == pytest.approx(1.2, rel=0.02)


# ------------------------------------------------------------------------------
# Tap gain against the inverse of the input current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, error", [(-0.98, -2.0), (-1.03, 3.0), (-2.0, 100.0), (-0.5, -50.0)])
def test_tap_gain(tmp_path, gain, error):
    _, figures = run(tmp_path, gain=gain)
    assert figures["tgain"] == pytest.approx(error, abs=0.05)


def test_tap_in_phase_reads_far_off(tmp_path):
    _, figures = run(tmp_path, gain=1.0)
    assert figures["tgain"] == pytest.approx(-200.0, abs=0.1)


@pytest.mark.parametrize("phase, reading", [(10, -10), (-10, 10)])
def test_tap_lag_positive(tmp_path, phase, reading):
    _, figures = run(tmp_path, phase=phase)
    assert figures["tphase"] == pytest.approx(reading, abs=0.05)


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drop", ["let itap", "let iin", "let w"])
def test_missing_vector_fails(tmp_path, drop):
    output, figures = run(tmp_path, drop=drop)
    assert "tgain" not in figures
    assert "rror" in output
