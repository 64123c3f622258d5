# ----------------------------------------------------------------------------
# test_chop_settle.py    benches/chop_settle.py on waveforms of known settling
# ----------------------------------------------------------------------------
# Each waveform follows benches/chop_settle.sp's sequence (chop up at 0.6 us,
# down at 60 us, up at 120 us, pd high from 180.5 to 190.5 us, end at 290 us),
# with out settling exponentially after each change, so each settling time
# is known: tau ln(step / 1 mV), at the next strobe in the chopped mode.

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "chop_settle.py"
VDD = 1.2
HALF = 1.6667e-6          # half a chop period at clk 1.2 MHz
STEP = 25e-9
END = 290e-6

# each change: start, stop, chopped, step of out (V), tau (s)
CHANGES = [
    (0.6e-6, 60e-6, True, 10e-3, 5e-6),
    (60e-6, 120e-6, False, 5e-3, 4e-6),
    (120e-6, 180.5e-6, True, -8e-3, 3e-6),
    (190.5e-6, END, True, 50e-3, 10e-6),
]


def waveform(unknown_at=None, moving=False):
    """Lines of chop_settle.txt: time and value for each of the seven nets."""
    lines = []
    for k in range(int(END / STEP) + 1):
        t = k * STEP
        chop = VDD if 0.6e-6 <= t < 60e-6 or t >= 120e-6 else 0.0
        pd = VDD if 180.5e-6 <= t < 190.5e-6 else 0.0
        out, ph, sample = 0.45, 0.0, 0.0
        for start, stop, chopped, step, tau in CHANGES:
            if start <= t < stop:
                out = 0.5 + step * math.exp(-(t - start) / tau)
                if moving and stop == END:
                    out += 0.01 * (t - start) / (stop - start)
                if chopped:
                    half, into = divmod(t - start, HALF)
                    high = int(half) % 2 == 1
                    ph = VDD if high else 0.0
                    out += 2e-3 if high else -2e-3
                    sample = VDD if 0 <= into - HALF / 2 < 0.2e-6 else 0.0
        unknown = VDD if unknown_at is not None and t >= unknown_at else 0.0
        values = [out, 0.45, sample, ph, chop, pd, unknown]
        lines.append("  ".join(f"{t:.6e} {v:.9e}" for v in values))
    return "\n".join(lines) + "\n"


def settle(step, tau, chopped):
    """Known settling time after a change, in us: at the next strobe when chopped."""
    exact = tau * math.log(abs(step) / 1e-3)
    if not chopped:
        return exact * 1e6
    strobe = (math.floor(exact / HALF - 0.5) + 1.5) * HALF
    return strobe * 1e6


def run(tmp_path, text):
    (tmp_path / "chop_settle.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def test_known_settling_times(tmp_path):
    code, figures, output = run(tmp_path, waveform())
    assert code == 0, output
    names = ["chop_up_first", "chop_down", "chop_up_running", "pd_release"]
    for name, (start, stop, chopped, step, tau) in zip(names, CHANGES):
        expected = settle(step, tau, chopped)
        assert figures[f"settle_{name}_us"] == pytest.approx(expected, abs=0.1), output
    toggle = max(figures[f"settle_{n}_us"] for n in names[:3])
    assert figures["settle_toggle_us"] == toggle
    assert figures["settle_pd_us"] == figures["settle_pd_release_us"]


def test_fails_on_an_unknown_core_output(tmp_path):
    code, figures, output = run(tmp_path, waveform(unknown_at=100e-6))
    assert code != 0 and not figures and "unknown" in output


def test_fails_when_still_moving(tmp_path):
    code, figures, output = run(tmp_path, waveform(moving=True))
    assert code != 0 and not figures and "still moving" in output


def test_fails_on_a_cut_file(tmp_path):
    text = waveform()
    code, figures, output = run(tmp_path, text[: len(text) // 2])
    assert code != 0 and not figures
