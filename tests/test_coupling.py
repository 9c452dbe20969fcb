"""meas.coupling: the drawn core's wiring capacitance from its extracted netlist."""
import pytest

from meas import MeasureError, main_guard
from meas import coupling

BASE = {("IP", "VSS"): 30.0, ("IM", "VSS"): 30.0, ("QP", "VSS"): 30.0, ("QM", "VSS"): 30.0,
        ("OUTP", "VSS"): 40.0, ("OUTN", "VSS"): 41.0, ("VSS", "dac_i"): 100.0, ("VSS", "dac_q"): 101.0}


def netlist(caps, cell="eucvec_vm", value=lambda c: f"{c * 1e-15:.6e}"):
    lines = [f".subckt {cell} IP IM QP QM OUTP OUTN VSS"]
    lines += [f"C{k} {a} {b} {value(c)}" for k, ((a, b), c) in enumerate(caps.items())]
    lines += ["X0 OUTP IP t VSS sky130_fd_pr__nfet_01v8_lvt w=1.625 l=0.15", ".ends"]
    return [line + "\n" for line in lines]


def figures(extra, **kw):
    return coupling.figures(coupling.read_caps(netlist({**BASE, **extra}, **kw), "eucvec_vm"))


def test_totals_sum_every_coupling_of_a_net():
    f = figures({("IM", "IP"): 5.0})
    assert f["cap_IP_ff"] == pytest.approx(35.0)
    assert f["cap_IM_ff"] == pytest.approx(35.0)
    assert f["cap_QP_ff"] == pytest.approx(30.0)
    assert f["cap_OUTN_ff"] == pytest.approx(41.0)
    assert f["cap_dac_q_ff"] == pytest.approx(101.0)


def test_spread_is_largest_over_smallest_in_both_orders():
    up = figures({("IP", "t"): 0.6})             # IP 30.6 against 30.0
    down = figures({("QM", "t"): 0.6})
    assert up["input_cap_spread_pct"] == pytest.approx(2.0)
    assert down["input_cap_spread_pct"] == pytest.approx(2.0)


def test_imbalance_counts_the_cross_pairs_against_the_same_sign_pairs():
    # 0.5 fF between IM and QP alone is 0.5 fF of imbalance; the same between IP and QP is 0.5 too
    # (its sign is gone); IM-QP balanced by IP-QP cancels
    assert figures({("IM", "QP"): 0.5})["iq_coupling_imbalance_ff"] == pytest.approx(0.5)
    assert figures({("IP", "QP"): 0.5})["iq_coupling_imbalance_ff"] == pytest.approx(0.5)
    assert figures({("IM", "QP"): 0.5, ("IP", "QP"): 0.5})["iq_coupling_imbalance_ff"] == pytest.approx(0.0)
    assert figures({("IP", "QM"): 0.3, ("IM", "QM"): 0.1})["iq_coupling_imbalance_ff"] == pytest.approx(0.2)
    # the pair's order in the netlist does not matter
    assert figures({("QP", "IM"): 0.5})["iq_coupling_imbalance_ff"] == pytest.approx(0.5)


def test_values_with_suffixes():
    for text in ("0.5f", "5e-16", "500a", "0.0005p", "0.5fF"):
        assert coupling.femto(text) == pytest.approx(0.5)


def test_only_the_named_cell_is_read():
    lines = netlist({("IP", "VSS"): 7.0}, cell="other") + netlist(BASE)
    caps = coupling.read_caps(lines, "eucvec_vm")
    assert caps[("IP", "VSS")] == pytest.approx(30.0)


@pytest.mark.parametrize("lines", [
    netlist(BASE, value=lambda c: "lots"),                  # garbled value
    netlist(BASE, cell="eucvec_buf"),                       # no such cell
    [".subckt eucvec_vm IP\n", "X0 a b c d nfet\n", ".ends\n"],   # no capacitors
    [".subckt eucvec_vm IP\n", "C1 IP VSS\n", ".ends\n"],   # a capacitor without a value
])
def test_garbled_or_empty_netlists_fail(lines):
    with pytest.raises(MeasureError):
        coupling.figures(coupling.read_caps(lines, "eucvec_vm"))


def test_a_net_with_no_capacitance_fails():
    caps = dict(BASE)
    del caps[("QM", "VSS")]
    with pytest.raises(MeasureError):
        coupling.figures(coupling.read_caps(netlist(caps), "eucvec_vm"))


def test_missing_file_exits_nonzero(tmp_path):
    with pytest.raises(SystemExit) as raised:
        main_guard(lambda: coupling.main([str(tmp_path / "none.spice")]))
    assert raised.value.code not in (0, None)


PPF = {("IP", "VSS"): 12.0, ("IM", "VSS"): 12.0, ("QP", "VSS"): 12.0, ("QM", "VSS"): 12.0,
       ("VSS", "s0"): 20.0, ("VSS", "s1"): 20.0, ("VSS", "s2"): 20.0, ("VSS", "s3"): 20.0}
PPF_NETS = ["IP", "IM", "QP", "QM", "s0", "s1", "s2", "s3"]


def test_the_ppf_nets_and_cell():
    caps = coupling.read_caps(netlist({**PPF, ("IP", "QP"): 0.4, ("IM", "s1"): 1.0}, cell="eucvec_ppf"), "eucvec_ppf")
    f = coupling.figures(caps, PPF_NETS)
    assert f["cap_IM_ff"] == pytest.approx(13.0) and f["cap_s1_ff"] == pytest.approx(21.0)
    assert f["iq_coupling_imbalance_ff"] == pytest.approx(0.4)
    assert "cap_OUTP_ff" not in f


def test_net_lists_without_the_four_inputs_or_with_an_absent_net_fail():
    caps = coupling.read_caps(netlist(PPF, cell="eucvec_ppf"), "eucvec_ppf")
    with pytest.raises(MeasureError):
        coupling.figures(caps, ["IP", "IM", "QP"])
    with pytest.raises(MeasureError):
        coupling.figures(caps, PPF_NETS + ["s4"])
