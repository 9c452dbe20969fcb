"""The crossings table: figures read from signoff sim's run folders, a column a corner."""
import pytest

import crossings


def run(folder, log, post=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log.cmd").write_text("python3 -m meas.phase states.txt\n")
        if post is not False:
            (folder / "post.log").write_text(post)


def test_figures_go_to_their_corners(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "blk_buf" / "hot", "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
        "buf_gain_db = -1.599372970e+00\nbuf_idd_ma = 2.3973\n")
    run(spec / "blk_buf" / "cold", "buf_gain_db = -2.25\nbuf_idd_ma = 2.01\n")
    result, order, problems = crossings.tables([(tmp_path, ["blk_buf"], ["hot", "cold"])])
    assert problems == []
    assert result["blk_buf"]["buf_gain_db"] == {"hot": "-1.5994", "cold": "-2.25"}
    assert result["blk_buf"]["buf_idd_ma"] == {"hot": "2.3973", "cold": "2.01"}
    assert "TEMP" not in result["blk_buf"]          # ngspice's own chatter is no figure
    text = crossings.render(result, order, problems)
    assert "| buf_gain_db | -1.5994 | -2.25 |" in text


def test_post_figures_and_sample_spread_in_both_orders(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "states" / "c1", "", post="phase_rms_deg = 0.77\n")
    run(spec / "states" / "c2", "", post="phase_rms_deg = 1.5\n")
    # samples of c1 low then high, of c2 high then low: the spread is least..greatest either way
    run(spec / "states" / "c1_sample_1", "", post="phase_rms_deg = 0.6\n")
    run(spec / "states" / "c1_sample_2", "", post="phase_rms_deg = 0.9\n")
    run(spec / "states" / "c2_sample_1", "", post="phase_rms_deg = 2.5\n")
    run(spec / "states" / "c2_sample_2", "", post="phase_rms_deg = 1.25\n")
    result, _, problems = crossings.tables([(tmp_path, ["states"], ["c1", "c2"])])
    assert problems == []
    assert result["states"]["phase_rms_deg"] == {"c1": "0.77", "c2": "1.5"}
    spread = result["states"]["phase_rms_deg, 2 mismatch samples"]
    assert spread == {"c1": "0.6..0.9", "c2": "1.25..2.5"}


def test_a_missing_run_fails_and_is_printed(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "hd3" / "c1", "hd3_dbc = -56.7\n")
    result, order, problems = crossings.tables([(tmp_path, ["hd3"], ["c1", "c2"])])
    assert len(problems) == 1 and "c2" in problems[0]
    assert result["hd3"]["(run)"] == {"c2": "FAILED"}
    assert crossings.main([f"{tmp_path}:hd3:c1,c2"]) == 1


def test_a_figure_missing_at_one_corner_fails(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "noise" / "c1", "nf_db = 11.3\nnf_state0_db = 11.1\n")
    run(spec / "noise" / "c2", "nf_db = 12.0\n")
    result, order, problems = crossings.tables([(tmp_path, ["noise"], ["c1", "c2"])])
    text = crossings.render(result, order, problems)
    assert "| nf_state0_db | 11.1 | not printed |" in text
    assert problems == ["noise c2: nf_state0_db not printed"]


@pytest.mark.parametrize("log, post", [
    ("nf_db = nan\n", None),                 # a garbled value
    ("no figure here\n", None),              # a run that printed nothing
    ("", False),                             # a post step that left no log
])
def test_garbled_or_empty_runs_fail(tmp_path, log, post):
    run(tmp_path / "spec" / "noise" / "c1", log, post)
    _, _, problems = crossings.tables([(tmp_path, ["noise"], ["c1"])])
    assert len(problems) == 1
    assert crossings.main([f"{tmp_path}:noise:c1"]) == 1


def test_a_malformed_group_is_refused(tmp_path):
    assert crossings.main([f"{tmp_path}:noise"]) == 2
    assert crossings.main([]) == 2


def test_a_corner_of_samples_alone_is_tabulated_from_them(tmp_path):
    # itest's rows all take samples, so signoff runs no nominal itest at a corner: c1 has samples
    # only; c2 has a nominal folder that did not run, which still fails
    spec = tmp_path / "spec"
    run(spec / "itest" / "c1_sample_1", "", post="itest_err_pct = 0.47\n")
    run(spec / "itest" / "c1_sample_2", "", post="itest_err_pct = 0.12\n")
    result, order, problems = crossings.tables([(tmp_path, ["itest"], ["c1"])])
    assert problems == []
    assert result["itest"]["itest_err_pct, 2 mismatch samples"] == {"c1": "0.12..0.47"}
    assert "none: samples only" in crossings.render(result, order, problems)
    (spec / "itest" / "c2").mkdir()
    run(spec / "itest" / "c2_sample_1", "", post="itest_err_pct = 0.3\n")
    _, _, problems = crossings.tables([(tmp_path, ["itest"], ["c1", "c2"])])
    assert len(problems) == 1 and "c2" in problems[0]
