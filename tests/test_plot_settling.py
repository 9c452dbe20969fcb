"""scripts/plot_settling.py: each step's phase against its final phase, from a cross run."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_settling  # noqa: E402
from meas import MeasureError, demod  # noqa: E402
from model.bench import CROSS  # noqa: E402


def cross_file(path, tau, dt=20e-12):
    """Output = input turned by the word's phase, each step reached through exp(-t/tau) after the edge."""
    words = demod.SEQUENCES["cross"]
    t0, word, load = CROSS["t0_ns"] * 1e-9, CROSS["word_ns"] * 1e-9, CROSS["load_ns"] * 1e-9
    lines = ["time vout vin psup"]
    n = int((t0 + len(words) * word) / dt) + 1
    for i in range(n):
        t = i * dt
        w = max(0, min(len(words) - 1, int((t - t0 - load) // word))) if t >= t0 + load else 0
        target = math.radians(words[w] * 5.625)
        before = math.radians(words[w - 1] * 5.625) if w > 0 else target
        edge = t0 + w * word + load
        shift = target + (before - target) * math.exp(-(t - edge) / tau)
        lines.append(f"{t:.6e} {math.sin(2 * math.pi * 1e9 * t + shift):.9f} {math.sin(2 * math.pi * 1e9 * t):.9f} 0.01")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_known_settling(tmp_path):
    steps = plot_settling.trajectories(cross_file(tmp_path / "cross.txt", 0.5e-9))
    assert len(steps) == len(demod.SEQUENCES["cross"]) - 1
    words = demod.SEQUENCES["cross"]
    assert words[1:3] == [1, 15]
    ts, errors = steps[1]                        # 1 -> 15: 78.75 deg to go
    # one cycle's window ends at t: its phase averages the exponential over the cycle before t
    at3 = next(e for t, e in zip(ts, errors) if abs(t - 3e-9) < 1e-12)
    assert 78.75 * math.exp(-3.0 / 0.5) * 0.5 < at3 < 78.75 * math.exp(-2.0 / 0.5)
    assert errors[-1] < 0.01


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_settling.trajectories(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time vout vin psup\n0 1 x 0\n")
    with pytest.raises(MeasureError):
        plot_settling.trajectories(bad)
