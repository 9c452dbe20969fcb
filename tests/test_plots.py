"""scripts/plots.py reads every input through the measurement code before it draws: a run folder
with all its files gives the curves, and a missing or garbled file fails with no PNG written.
(The drawing itself needs matplotlib, which make datasheet installs and CI does not.)"""
import math

import pytest

import plots
from meas import MeasureError
from test_band import rows_of, alternating
from test_hd3_spectrum import signal
from test_noise_stages import raw, vectors

CORNERS = ["tt", "ss_cold"]


def fill(run, corners=CORNERS):
    for corner in corners:
        for bench in ("states", "band", "hd3", "hd3_states", "noise_stages"):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("\n")
        states = run / "spec/states" / corner / "states.txt"
        errors = alternating(1.5 if corner == "tt" else 0.5)
        states.write_text("k phase_deg gain_db margin_mv\n" + "".join(
            f"{k} {math.remainder(37 + k * 5.625 + errors[k], 360):.6f} {18 + 0.01 * k:.4f} 150\n" for k in range(64)))
        rows = rows_of([alternating(s) for s in (0.4, 0.6, 0.5)], [[10.0] * 64] * 3)
        (run / "spec/band" / corner / "band.txt").write_text(
            "k freq_hz phase_deg gain_db\n" + "".join(" ".join(f"{v:.12g}" for v in row) + "\n" for row in rows))
        (run / "spec/hd3" / corner / "hd3.txt").write_text(
            "time vout\n" + "".join(f"{t:.6e} {v:.9e}\n" for t, v in signal({3: -55.0}, n=4100)))
        for k in plots.HD3_STATES:                      # the highest HD3 in state 20
            (run / "spec/hd3_states" / corner / f"hd3_{k}.txt").write_text(
                "time vout\n" + "".join(f"{t:.6e} {v:.9e}\n" for t, v in signal({3: -50.0 if k == 20 else -60.0}, n=4100)))
        folder = run / "spec/noise_stages" / corner
        (folder / "run.sp").write_text("* run at tt\n.temp 27\n.param vdd=1.8\n")
        raw(folder, vectors(), "noise_stages_0.raw")
        raw(folder, vectors(), "noise_stages_8.raw")


def test_a_whole_run_gives_every_curve(tmp_path):
    fill(tmp_path)
    data = plots.load(tmp_path, CORNERS, "tt")
    ks, errors, gains = data["states"]["tt"]
    assert ks == list(range(64)) and max(errors) == pytest.approx(1.5, abs=1e-5)
    assert max(abs(e) for e in data["states"]["ss_cold"][1]) == pytest.approx(0.5, abs=1e-5)
    assert [round(entry[1], 4) for entry in data["band"]["tt"]] == [0.4, 0.6, 0.5]
    assert plots.hd3.worst(data["hd3_states"][CORNERS[-1]])[0] == 20
    spectrum, drift = data["hd3"]["ss_cold"]
    assert dict(spectrum)[3] == pytest.approx(-55.0, abs=0.01) and dict(drift)[3] < -150
    shares, nfs = data["noise"]
    assert shares[8]["ppf"] == pytest.approx(40.0, abs=1e-9) and set(nfs) == {0, 8}


@pytest.mark.parametrize("damage", ["missing_states", "garbled_band", "short_hd3", "missing_hd3_state", "missing_raw",
                                    "garbled_raw", "no_run", "no_temp"])
def test_a_missing_or_garbled_input_fails_before_drawing(tmp_path, damage, monkeypatch):
    fill(tmp_path)
    spec = tmp_path / "spec"
    if damage == "missing_states":
        (spec / "states/ss_cold/states.txt").unlink()
    elif damage == "garbled_band":
        path = spec / "band/tt/band.txt"
        path.write_text(path.read_text().replace("\n7 ", "\n7 nan ", 1))
    elif damage == "short_hd3":
        path = spec / "hd3/tt/hd3.txt"
        path.write_text("\n".join(path.read_text().split("\n")[:2000]) + "\n")
    elif damage == "missing_hd3_state":
        (spec / "hd3_states/tt/hd3_40.txt").unlink()
    elif damage == "missing_raw":
        (spec / "noise_stages/tt/noise_stages_8.raw").unlink()
    elif damage == "garbled_raw":
        path = spec / "noise_stages/tt/noise_stages_0.raw"
        path.write_text(path.read_text().replace("Values:", "Values"))
    elif damage == "no_run":
        (spec / "band/ss_cold/run.log").unlink()
    elif damage == "no_temp":
        (spec / "noise_stages/tt/run.sp").write_text("* no temperature\n")
    with pytest.raises(MeasureError):
        plots.load(tmp_path, CORNERS, "tt")
    monkeypatch.setattr(plots, "draw", lambda *a: pytest.fail("drew from a damaged run"))
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "png"), "--corners", ",".join(CORNERS),
                       "--made", "a test"]) == 1
    assert not (tmp_path / "png").exists()
