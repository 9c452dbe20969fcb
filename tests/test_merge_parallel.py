"""scripts/merge_parallel.py: the extracted netlist's parallel fingers as one instance each."""
import pytest

import merge_parallel as mp

N = "sky130_fd_pr__nfet_01v8"


def test_parallel_fingers_merge_and_keep_their_junctions():
    lines = [".subckt core a b g VSS",
             f"X0 a g b VSS {N} ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.15",
             f"X1 b g a VSS {N} ad=0.2 pd=1.5 as=0.4 ps=3 w=1 l=0.15",     # drain and source swapped
             f"X2 a g b VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15",       # another width
             "C0 a VSS 1e-15",
             ".ends"]
    out, kept, fingers = mp.merge(lines)
    assert (kept, fingers) == (2, 3)
    merged = [line for line in out if line.startswith("X0 ")][0]
    fields = dict(w.split("=") for w in merged.split()[6:])
    assert (fields["m"], fields["mult"]) == ("2", "2")
    # X1's drain is X0's source: its ad adds to the merged as, and the sums are kept as m x mean
    assert float(fields["ad"]) == pytest.approx((0.3 + 0.4) / 2)
    assert float(fields["as"]) == pytest.approx((0.1 + 0.2) / 2)
    assert float(fields["ps"]) == pytest.approx((1 + 1.5) / 2)
    assert "C0 a VSS 1e-15" in out and out[0].startswith(".subckt") and out[-1] == ".ends"


def test_gate_or_bulk_apart_do_not_merge():
    lines = [f"X0 a g b VSS {N} w=1 l=0.15", f"X1 a h b VSS {N} w=1 l=0.15", f"X2 a g b VDD {N} w=1 l=0.15"]
    assert mp.merge(lines)[1] == 3


@pytest.mark.parametrize("line", [f"X0 a g b VSS {N} w=1 l=0.15 m=2", f"X0 a g b VSS {N} l=0.15",
                                  f"X0 a g b VSS {N} w=1 l=0.15 junk"])
def test_unreadable_or_multiplied_transistors_fail(line):
    with pytest.raises(ValueError):
        mp.merge([line])


def test_numbers_with_spice_suffixes():
    assert mp.number("1.04584k") == pytest.approx(1045.84)
    assert mp.number("2u") == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        mp.number("two")


def test_a_leaf_without_transistors_is_copied_and_one_without_devices_fails(tmp_path, monkeypatch, capsys):
    source, target = tmp_path / "ppf.spice", tmp_path / "out" / "ppf.spice"
    lines = [".subckt ppf A B VSS", "X0 A B VSS sky130_fd_pr__res_high_po_2p85 l=7.7",
             "X1 A B sky130_fd_pr__cap_mim_m3_1 l=8.02 w=8.02", "Cw0 A VSS 1e-15", ".ends ppf"]
    source.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr("sys.argv", ["merge_parallel.py", str(source), str(target)])
    mp.main()
    assert target.read_text().split("\n")[1:-1] == lines
    source.write_text(".subckt ppf A B VSS\nCw0 A VSS 1e-15\n.ends ppf\n")
    target.unlink()
    with pytest.raises(SystemExit) as raised:
        mp.main()
    assert raised.value.code not in (0, None) and not target.exists()
