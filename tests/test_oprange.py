"""scripts/oprange.py: the range of a parameter over which signoff met every binding row, read from
signoff's row tables of one run a value; misses on either side, stretch rows, missing or garbled
tables."""
import pytest

import oprange

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(run, rows):
    path = run / "spec" / "table.md"
    path.parent.mkdir(parents=True)
    path.write_text(HEAD + "".join(f"| {r} | {lim} | {w} | {u} | {where} | {w} | {w} | {s} |\n"
                                   for r, lim, w, u, where, s in rows))


MET = ("RMS phase error", "at most 4", "1.3", "deg", "ss_cold_x", "met on the schematic")
STRETCH_MISS = ("HD3, stretch", "at most -50", "-45", "dBc", "ff_hot_x", "missed on the schematic (stretch)")


def miss(what, value):
    return (what, "at most 4", value, "deg", "ss_cold_x", "missed on the schematic")


def runs(tmp_path, outcome):
    """outcome {value word: list of rows}"""
    for word, rows in outcome.items():
        table(tmp_path / f"iref{word}", rows)


def test_range_with_a_miss_on_each_side(tmp_path):
    runs(tmp_path, {"40": [MET, miss("NF", "15.9")], "50": [MET, STRETCH_MISS], "80": [MET], "120": [MET],
                    "150": [miss("RMS phase error", "4.09")]})
    lines, span, problems = oprange.summary(tmp_path, "iref", ["40", "50", "80", "120", "150"], 100)
    assert problems == [] and span == (1, 3)
    text = oprange.render(lines, span, "uA", 100)
    assert "Every binding row met from 50 to 120 uA" in text
    assert "below: 40 uA: NF 15.9 deg" in text and "above: 150 uA: RMS phase error 4.09 deg" in text


def test_the_edge_nearest_the_nominal_counts_in_both_orders(tmp_path):
    # a miss at 60 and another at 40 with 50 met: the range stops at 70, whichever side misses first
    runs(tmp_path, {"40": [miss("a", "5")], "50": [MET], "60": [miss("b", "6")], "70": [MET], "130": [MET],
                    "140": [miss("c", "7")], "150": [MET]})
    lines, span, _ = oprange.summary(tmp_path, "iref", ["40", "50", "60", "70", "130", "140", "150"], 100)
    text = oprange.render(lines, span, "uA", 100)
    assert "from 70 to 130 uA" in text and "below: 60 uA: b 6" in text and "above: 140 uA: c 7" in text


def test_no_miss_on_a_side_is_said(tmp_path):
    runs(tmp_path, {"0p4": [MET], "0p5": [MET], "1p6": [MET]})
    lines, span, _ = oprange.summary(tmp_path, "iref", ["0p4", "0p5", "1p6"], 0.6)
    text = oprange.render(lines, span, "V", 0.6)
    assert "from 0.4 to 1.6 V" in text
    assert "No value was run below 0.4 V" in text and "No value was run above 1.6 V" in text


def test_a_miss_next_to_the_nominal_gives_no_range(tmp_path):
    runs(tmp_path, {"90": [miss("a", "5")], "110": [MET]})
    lines, span, _ = oprange.summary(tmp_path, "iref", ["90", "110"], 100)
    assert span is None and "no range" in oprange.render(lines, span, "uA", 100)


def test_missing_or_garbled_tables_fail(tmp_path):
    runs(tmp_path, {"80": [MET], "120": [("x", "at most 1", "2", "dB", "tt", "not judged")]})
    assert oprange.main([str(tmp_path), "iref", "80,120", "100", "uA"]) == 1       # garbled status
    assert oprange.main([str(tmp_path), "iref", "80,130", "100", "uA"]) == 1       # no run at 130
    (tmp_path / "iref80/spec/table.md").write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(oprange.RangeError):
        oprange.verdicts(tmp_path / "iref80/spec/table.md")
    (tmp_path / "iref80/spec/table.md").write_text(HEAD + "| a | b | c |\n")
    with pytest.raises(oprange.RangeError):
        oprange.verdicts(tmp_path / "iref80/spec/table.md")
    assert oprange.main([str(tmp_path), "iref", "120,80", "100", "uA"]) == 2     # values not rising
    assert oprange.main([str(tmp_path), "iref", "80"]) == 2
