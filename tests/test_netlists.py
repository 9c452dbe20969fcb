"""Rules for the hand-written netlists in spice/ that ngspice and the kit do not enforce (R8 and
the tool notes): a kit device's mult= scales only its mismatch, so it needs an equal m=; m= on a
subcircuit of the project's own can be dropped silently; junction areas default to zero;
res_xhigh_po misbehaves in ngspice."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted((ROOT / "spice").glob("*.spice"))


def cards(path):
    """Instance cards with continuation lines joined, comments dropped."""
    joined = []
    for line in path.read_text().split("\n"):
        line = re.sub(r"\s;.*|\s\$ .*", "", line).rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [card for card in joined if card[0] in "xX"]


def params(card):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", card)}


def kit_devices(path):
    return [card for card in cards(path) if re.search(r"\bsky130_fd_pr__\w+", card)]


def mult_without_m(card):
    values = params(card)
    return "mult" in values and values.get("m") != values["mult"]


def test_there_are_netlists():
    assert NETLISTS, "spice/ holds no netlist"


@pytest.mark.parametrize("path", NETLISTS, ids=lambda p: p.name)
def test_kit_mult_has_equal_m(path):
    bad = [card for card in kit_devices(path) if mult_without_m(card)]
    assert not bad, f"mult= without an equal m= (R8): {bad[:3]}"


@pytest.mark.parametrize("path", NETLISTS, ids=lambda p: p.name)
def test_no_m_on_own_subcircuits(path):
    bad = [card for card in cards(path) if re.search(r"\beucvec_\w+\s*(\s\w+=\S+)*$", card) and "m" in params(card)]
    assert not bad, f"m= on an own subcircuit: {bad[:3]}"


@pytest.mark.parametrize("path", NETLISTS, ids=lambda p: p.name)
def test_mosfets_have_junction_areas(path):
    bad = [card for card in kit_devices(path) if re.search(r"__[np]fet_", card) and not {"ad", "as", "pd", "ps"} <= params(card).keys()]
    assert not bad, f"MOSFET without ad, as, pd, ps: {bad[:3]}"


@pytest.mark.parametrize("path", NETLISTS, ids=lambda p: p.name)
def test_no_xhigh_po(path):
    assert "res_xhigh_po" not in path.read_text()


def test_the_rule_catches_mult_alone():
    assert mult_without_m("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=4")
    assert mult_without_m("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=2 mult=4")
    assert not mult_without_m("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4")
    assert not mult_without_m("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15")
