"""meas.noise_stages: each stage's share of the output noise, read from an ASCII raw file as ngspice
writes it, against densities with known answers; missing, short, garbled or incomplete files."""
import math

import pytest

from meas import MeasureError, noise_stages, nf

# One device a group, as ngspice names them; each total with its parts (the parts' squares add up
# to the total's square). Output noise powers in units of 1e-18 V^2/Hz.
POWERS = {
    "rs": ("source", 10.0),
    "m.xdut.xs2d.xmcg.msky130_fd_pr__nfet_01v8": ("s2d", 15.0),
    "r.xdut.xppf.xr10.rbody": ("ppf", 40.0),
    "m.xdut.xvm.x16.msky130_fd_pr__nfet_01v8_lvt": ("core_pairs", 25.0),
    "r.xdut.xvm.x43.x0.rbody": ("core_loads", 4.0),
    "m.xdut.xvm.x3.msky130_fd_pr__nfet_01v8": ("core_dacs", 0.5),
    "m.xdut.xvm.x2.msky130_fd_pr__pfet_01v8": ("core_dacs", 0.5),
    "m.xdut.xbuf.xmfp.msky130_fd_pr__nfet_01v8_lvt": ("buf", 3.0),
    "r.xdut.xbias.xrbn.rhead": ("bias", 1.5),
    "rl": ("bench", 0.5),
}
EXPECTED = {"source": 10.0, "s2d": 15.0, "ppf": 40.0, "core_pairs": 25.0, "core_loads": 4.0,
            "core_dacs": 1.0, "buf": 3.0, "bias": 1.5, "bench": 0.5}


def vectors(powers=POWERS, inoise=None, total_scale=1.0):
    """[(name, value)] in ngspice's order: frequency, inoise, each device's total then its parts."""
    found = [("frequency", 1e9), ("inoise_spectrum", inoise if inoise is not None else 3e-9)]
    total = 0.0
    for device, (_, power) in powers.items():
        density = math.sqrt(power * 1e-18)
        total += power * 1e-18
        if device.startswith("m."):
            found.append((f"onoise.{device}", density))
            found.append((f"onoise.{device}.id", density * math.sqrt(0.75)))
            found.append((f"onoise.{device}.rd", density * math.sqrt(0.25)))
            found.append((f"onoise.{device}.1overf", 0.0))
        else:
            found.append((f"onoise_{device}", density))
            found.append((f"onoise_{device}_1overf", 0.0))
            found.append((f"onoise_{device}_thermal", density))
    found.append(("onoise_spectrum", math.sqrt(total * total_scale)))
    return found


def raw(tmp_path, found, name="noise_stages_0.raw", flags="real", points=1):
    lines = ["Title: * run at tt, 1.8 v, 27 c", "Date: Tue Dec 22 01:30:08  2026",
             "Command: ngspice-45", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(found)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'frequency' if n == 'frequency' else 'voltage-density'}" for i, (n, _) in enumerate(found)]
    lines.append("Values:")
    lines.append(f" 0\t{found[0][1]:.15e}")
    lines += [f"\t{v:.15e}" for _, v in found[1:]]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n\n")
    return path


def test_known_shares(tmp_path):
    found, total = noise_stages.shares(noise_stages.read_raw(raw(tmp_path, vectors())))
    for group, share in EXPECTED.items():
        assert found[group] == pytest.approx(share, abs=1e-9), group
    assert total == pytest.approx(1e-8, rel=1e-9)          # 100e-18 V^2/Hz in all


def test_shares_follow_the_powers_not_the_densities(tmp_path):
    # Doubling one device's power moves its share from 40 to 80/140: densities added would give less.
    powers = dict(POWERS)
    powers["r.xdut.xppf.xr10.rbody"] = ("ppf", 80.0)
    found, _ = noise_stages.shares(noise_stages.read_raw(raw(tmp_path, vectors(powers))))
    assert found["ppf"] == pytest.approx(8000 / 140, abs=1e-9)
    assert found["source"] == pytest.approx(1000 / 140, abs=1e-9)


def test_core_and_nf(tmp_path):
    k = nf.BOLTZMANN
    found, nf_value = noise_stages.state_figures(
        noise_stages.read_raw(raw(tmp_path, vectors(inoise=math.sqrt(8 * k * 290 * 50)))), 16.85)
    assert found["core"] == pytest.approx(30.0, abs=1e-9)
    assert nf_value == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_main_prints_each_state(tmp_path, capsys, monkeypatch):
    raw(tmp_path, vectors(), "noise_stages_0.raw")
    powers = dict(POWERS)
    powers["rs"] = ("source", 20.0)
    raw(tmp_path, vectors(powers), "noise_stages_8.raw")
    monkeypatch.setattr("sys.argv", ["noise_stages", str(tmp_path), "--temp", "27"])
    noise_stages.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["state0_source_pct"]) == pytest.approx(10.0, abs=1e-4)
    assert float(lines["state8_source_pct"]) == pytest.approx(2000 / 110, abs=1e-3)
    assert "nf_state0_db" in lines and "nf_state8_db" in lines


def test_devices_that_do_not_add_up_fail(tmp_path):
    # a device left out of the file (the total is larger than its devices)
    with pytest.raises(MeasureError):
        noise_stages.shares(noise_stages.read_raw(raw(tmp_path, vectors(total_scale=1.01))))
    # no summary: the totals alone, no device
    only = [v for v in vectors() if v[0] in ("frequency", "inoise_spectrum", "onoise_spectrum")]
    with pytest.raises(MeasureError):
        noise_stages.shares(noise_stages.read_raw(raw(tmp_path, only)))


def test_a_device_in_no_stage_fails(tmp_path):
    for device in ("m.xdut.xnew.xm1.msky130_fd_pr__nfet_01v8", "rx", "m.xdut.xvm.x1.msky130_fd_pr__nfet_g5v0d10v5"):
        powers = dict(POWERS)
        powers[device] = ("?", 1.0)
        with pytest.raises(MeasureError):
            noise_stages.shares(noise_stages.read_raw(raw(tmp_path, vectors(powers))))


def test_missing_short_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise_stages.read_raw(tmp_path / "absent.raw")
    path = raw(tmp_path, vectors())
    text = path.read_text()
    path.write_text(text.replace("Variables:", "Vars:"))
    with pytest.raises(MeasureError):
        noise_stages.read_raw(path)
    path.write_text(text.rsplit("\t", 1)[0] + "\n")          # the last value cut off
    with pytest.raises(MeasureError):
        noise_stages.read_raw(path)
    assert "\t3.000000000000000e-09\n" in text                # inoise_spectrum's value
    for word in ("nan", "x", "-3e-9"):
        path.write_text(text.replace("\t3.000000000000000e-09\n", f"\t{word}\n", 1))
        with pytest.raises(MeasureError):
            noise_stages.read_raw(path)
    with pytest.raises(MeasureError):
        noise_stages.read_raw(raw(tmp_path, vectors(), flags="complex"))
    with pytest.raises(MeasureError):
        noise_stages.read_raw(raw(tmp_path, vectors(), points=2))
    at_2ghz = [("frequency", 2e9)] + vectors()[1:]
    with pytest.raises(MeasureError):
        noise_stages.shares(noise_stages.read_raw(raw(tmp_path, at_2ghz)))
