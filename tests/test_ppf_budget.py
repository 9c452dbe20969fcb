"""meas.ppf_budget: the PPF's Q/I ratio at the core's gates, extracted against schematic."""
import cmath
import math

import pytest

from meas import MeasureError, main_guard
from meas import ppf_budget as pb


def rot(deg, db=0.0):
    return 10 ** (db / 20) * cmath.exp(1j * math.radians(deg))


def runs(ext, sch=None):
    """{k: ratio} for the 15 states; ext and sch map k to a ratio or give one for every state"""
    def table(value):
        return {k: (value(k) if callable(value) else value) for k in pb.STATES}
    return table(ext), table(sch if sch is not None else ext)


def test_a_perfect_ppf_gives_zero():
    f = pb.figures(*runs(1j))
    assert f["iq_phase_err_deg"] == pytest.approx(0, abs=1e-9)
    assert f["iq_amp_err_db"] == pytest.approx(0, abs=1e-9)
    assert f["phase_rms_deg"] == pytest.approx(0, abs=1e-9)
    assert f["dphase_deg"] == pytest.approx(0, abs=1e-9) and f["damp_db"] == pytest.approx(0, abs=1e-9)


def test_quadrature_and_amplitude_errors_known_answers():
    f = pb.figures(*runs(1j * rot(2.0, 0.4)))
    assert f["iq_phase_err_deg"] == pytest.approx(2.0)
    assert f["iq_amp_err_db"] == pytest.approx(0.4)
    f = pb.figures(*runs(1j * rot(-2.0, -0.4)))           # the other sign reads the same size
    assert f["iq_phase_err_deg"] == pytest.approx(2.0)
    assert f["iq_amp_err_db"] == pytest.approx(0.4)
    # a phase error e alone gives e / (2 sqrt 2) of RMS phase error over the states
    assert pb.figures(*runs(1j * rot(2.0)))["phase_rms_deg"] == pytest.approx(2 / (2 * math.sqrt(2)), rel=0.01)


def test_swapped_i_and_q_read_as_180_deg():
    assert pb.figures(*runs(-1j))["iq_phase_err_deg"] == pytest.approx(180.0)


def test_the_worst_state_of_the_difference_in_both_orders():
    ext, sch = runs(lambda k: 1j * rot(0.3 if k == 4 else 0.1, 0.06 if k == 9 else 0.0), 1j)
    f = pb.figures(ext, sch)
    assert f["dphase_deg"] == pytest.approx(0.3)
    assert f["damp_db"] == pytest.approx(0.06)
    f = pb.figures(sch, ext)                               # schematic worse than extracted
    assert f["dphase_deg"] == pytest.approx(0.3)
    assert f["damp_db"] == pytest.approx(0.06)


def test_the_mean_ratio_sets_the_extracted_figures():
    ext, sch = runs(lambda k: 1j * rot(1.0 if k <= 7 else 3.0), 1j)
    # 7 states at 1 deg and 8 at 3 deg: the mean's phase lies between, nearer 3
    assert 1.0 < pb.figures(ext, sch)["iq_phase_err_deg"] < 3.0


def test_ratios_from_a_table():
    rows = [(k, 2.0, 0.0, 0.0, 2.0) for k in pb.STATES]
    assert all(r == pytest.approx(1j) for r in pb.ratios(rows).values())


@pytest.mark.parametrize("rows", [
    [(k, 1.0, 0.0, 0.0, 1.0) for k in pb.STATES[:-1]],                 # a state short
    [(k + 1, 1.0, 0.0, 0.0, 1.0) for k in pb.STATES],                  # the wrong states
    [(k, 0.0, 0.0, 0.0, 1.0) for k in pb.STATES],                      # no I signal
])
def test_short_or_garbled_tables_fail(rows):
    with pytest.raises(MeasureError):
        pb.ratios(rows)


def test_runs_missing_states_fail():
    ext, sch = runs(1j)
    del sch[5]
    with pytest.raises(MeasureError):
        pb.figures(ext, sch)


def test_outside_signoff_it_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as raised:
        main_guard(pb.main)
    assert raised.value.code not in (0, None)


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as raised:
        main_guard(pb.main)
    assert raised.value.code not in (0, None)


CONFIG = '''
[library]
cells = ["eucvec_bias", "eucvec_s2d", "eucvec_ppf", "eucvec_vm"]
schematic = "spice/{cell}.spice"
[[cell]]
name = "eucvec_vm"
layout = "build/gds/eucvec_vm.gds"
extracted = "build/pex/eucvec_vm.spice"
[[cell]]
name = "eucvec_ppf"
extracted = "build/pex/eucvec_ppf.spice"
'''


def test_the_other_leaves_as_the_whole_circuit_simulates_them():
    assert pb.leaves(CONFIG) == ["spice/eucvec_bias.spice", "spice/eucvec_s2d.spice", "build/pex/eucvec_vm.spice"]


@pytest.mark.parametrize("text", ["[library\ncells = 1", "[library]\nschematic = \"x\"\n",
                                  CONFIG.replace('"eucvec_ppf", ', "")])
def test_a_garbled_configuration_or_one_without_the_ppf_fails(text):
    with pytest.raises(MeasureError):
        pb.leaves(text)
