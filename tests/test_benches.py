"""No deck that signoff runs reads a device parameter (@m) of a device inside one of the listed
cells or the top: a drawn cell is simulated from its extracted netlist, whose devices are renumbered,
so such a probe stops the deck at every corner. Decks read labelled nets and the bench's own
devices instead; the table generator's sweep reads ports only."""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/eucvec.toml"


def cards(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        line = re.sub(r"\s;.*|\s\$ .*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def deck_text(path):
    """The deck with the bench includes that it names ($ROOT/benches/...), one level deep."""
    text = path.read_text()
    for name in re.findall(r"^\.include\s+\$ROOT/(benches/\S+)", text, flags=re.M | re.I):
        text += "\n" + (ROOT / name).read_text()
    return text


def top_instances(text):
    """{instance: subcircuit} for the X cards outside any .subckt."""
    found, depth = {}, 0
    for card in cards(text):
        word = card.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            names = [w for w in card.split()[1:] if "=" not in w]
            found[word] = names[-1].lower()
    return found


def core_probes(text, cells):
    """The @m probes that name no bench device: through an instance of a listed cell, or of nothing."""
    instances = top_instances(text)
    bad = []
    for card in cards(text):
        for first in re.findall(r"@m\.([^.\[\s]+)", card, flags=re.I):
            stem = re.split(r"[${]", first.lower())[0]
            exact = "$" not in first and "{" not in first
            hits = [sub for name, sub in instances.items() if (name == stem if exact else name.startswith(stem))]
            if not hits or any(sub in cells for sub in hits):
                bad.append(f"@m.{first}")
    return bad


def config():
    data = tomllib.loads(CONFIG.read_text())
    return data, {cell.lower() for cell in data["library"]["cells"]} | {"eucvec"}


def test_no_deck_probes_a_device_inside_a_cell():
    data, cells = config()
    decks = [ROOT / bench["deck"] for bench in data["bench"] if "deck" in bench]
    assert decks, "signoff/eucvec.toml names no deck"
    for deck in decks:
        assert deck.exists(), f"{deck} is missing"
        bad = core_probes(deck_text(deck), cells)
        assert not bad, f"{deck.name} reads devices inside a cell: {bad[:3]}"


def test_the_table_sweep_reads_no_device():
    import table

    assert "@m" not in table.SWEEP and "@m" not in table.MEASURE_GM


def test_the_rule_catches_a_core_probe():
    _, cells = config()
    bench = "Xdut a b c eucvec\nxrepi0 s c vbn vcas 0 eucvec_dac_replica units=1\n.control\n"
    assert core_probes(bench + "let x = @m.xdut.xvm.xmui0.msky130_fd_pr__nfet_01v8[vds]\n", cells)
    assert core_probes(bench + "let x = @m.xdut.xvm.{$dev}$b$pvds\n", cells)
    assert core_probes("Xvm a b eucvec_vm\n.control\nlet g = @m.xvm.xmip1$pgm\n", cells)
    assert core_probes(bench + "let x = @m.xnothing.xmu[vdsat]\n", cells)
    assert not core_probes(bench + "let x = @m.xrepi{$b}.xmu$pvdsat\n", cells)
    assert not core_probes(bench + "let x = @m.xrepi0.xmu.msky130_fd_pr__nfet_01v8[vdsat]\n", cells)
