"""The decoder's logic bench and reset test (tb/logic.sh, signoff's bench logic): they pass on the
product RTL; the model's weight phase meets known answers worked here from the architecture's state
map; a planted slip in a copy of the RTL gives failures, a reset that leaves an output X gives
unknown outputs; a missing tool or a missing or garbled input prints no figure and fails."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAW = ROOT / "tests/cases/eucvec_gm_law_tt.csv"
RTL = ROOT / "rtl/eucvec_dec.sv"
STEP = 5.625


def table():
    """T[0..16] from rtl/eucvec_table.svh."""
    found = re.findall(r"5'd(\d+): eucvec_t = 7'd(\d+);", (ROOT / "rtl/eucvec_table.svh").read_text())
    assert [int(j) for j, _ in found] == list(range(17))
    return [int(code) for _, code in found]


def run(tmp_path, rtl=ROOT / "rtl", law=LAW, env=None):
    done = subprocess.run(["sh", str(ROOT / "tb/logic.sh"), "--rtl", str(rtl), "--law", str(law),
                           "--work", str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True,
                          timeout=300, env=env)
    figures = dict((name, int(value)) for name, value in re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    worst = re.search(r"largest weight phase error ([0-9.]+) deg \(word (\d+)\)", done.stdout)
    return done, figures, worst


def copy_rtl(tmp_path, old="", new=""):
    """rtl/ in a temporary folder, with old replaced by new in the decoder."""
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    text = RTL.read_text()
    if old:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / "eucvec_dec.sv").write_text(text)
    return folder


def write_law(path, gm):
    """A law file of the bench's form with normalised gm[j] at the table's codes."""
    rows = "".join(f"{j},{code},{g:.9f}\n" for j, (code, g) in enumerate(zip(table(), gm)))
    path.write_text("# a law for a test\nj,code,gm\n" + rows)
    return path


def model_errors(gm_of_code):
    """Each word's weight phase error (deg) by the architecture's state map, with gm_of_code(c)."""
    t = table()
    errors = []
    for k in range(64):
        q, m = divmod(k, 16)
        ci, cq = (t[m], t[16 - m]) if q in (0, 2) else (t[16 - m], t[m])
        i_sign = 1 if q in (0, 3) else -1
        q_sign = 1 if q in (0, 1) else -1
        phase = math.degrees(math.atan2(q_sign * gm_of_code(cq), i_sign * gm_of_code(ci)))
        errors.append((phase - k * STEP + 180) % 360 - 180)
    return errors


def test_the_bench_passes_on_the_product_rtl(tmp_path):
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}, done.stdout
    checks = re.search(r"eucvec_dec_tb: (\d+) checks", done.stdout)
    cases = re.search(r"eucvec_dec_reset_tb: (\d+) cases, (\d+) checks", done.stdout)
    assert int(checks[1]) >= 700 and int(cases[1]) == 6 and int(cases[2]) >= 120, done.stdout
    # the typed law at the table's codes, by the state map here
    rows = [line.split(",") for line in LAW.read_text().split("\n") if line[:1].isdigit()]
    law = {int(c): float(g) for _, c, g in rows}
    errors = [abs(e) for e in model_errors(lambda c: law[c])]
    assert float(worst[1]) == pytest.approx(max(errors), abs=2e-4)
    assert errors[int(worst[2])] == pytest.approx(max(errors), abs=2e-4)


def test_an_ideal_law_gives_no_phase_error(tmp_path):
    """g(T[j]) = cos(j step): every word's weight phase is exact."""
    law = write_law(tmp_path / "ideal.csv", [math.cos(math.radians(j * STEP)) for j in range(17)])
    done, figures, worst = run(tmp_path, law=law)
    assert done.returncode == 0 and figures["failures"] == 0, done.stdout + done.stderr
    assert float(worst[1]) < 1e-3


def test_a_linear_law_gives_its_known_phase_errors(tmp_path):
    """g proportional to the code (the law that the table corrects): the bench's largest error is
    the one worked here, and the words past half a step fail."""
    law = write_law(tmp_path / "linear.csv", [code / 127 for code in table()])
    errors = [abs(e) for e in model_errors(lambda c: c / 127)]
    assert max(errors) > 4   # the known answer: several degrees
    done, figures, worst = run(tmp_path, law=law)
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(worst[1]) == pytest.approx(max(errors), abs=2e-4)
    assert errors[int(worst[2])] == pytest.approx(max(errors), abs=2e-4)
    assert figures["failures"] >= sum(e > STEP / 2 for e in errors)


@pytest.mark.parametrize("old, new", [
    ("wire       i_neg  = q[1] ^ q[0];", "wire       i_neg  = q[1];"),        # I's sign without q[0]
    ("wire       test_i = TM & ~TSEL;", "wire       test_i = TM & TSEL;"),    # test mode on both axes
    ("wire [4:0] j_cmp  = 5'd16 - {1'b0, m};", "wire [4:0] j_cmp  = 5'd15 - {1'b0, m};"),  # table index
    ("rstn_sync <= rst_meta;", "rstn_sync <= 1'b1;"),                        # one synchroniser flop
])
def test_a_planted_slip_fails(tmp_path, old, new):
    done, figures, _ = run(tmp_path, rtl=copy_rtl(tmp_path, old, new))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["failures"] > 0, done.stdout


def test_a_reset_that_leaves_an_output_x_counts_it(tmp_path):
    """CI left out of the reset: its 7 bits are X after reset in each of the 6 cases."""
    done, figures, _ = run(tmp_path, rtl=copy_rtl(tmp_path, "      ci_q    <= CI_RST;\n", ""))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["unknown_outputs"] == 7 * 6, done.stdout
    assert figures["failures"] > 0


def test_the_planted_fault_applies_and_fails(tmp_path):
    """tests/faults/dec_q_sign_bit.patch on a copy gives failures (signoff's [[fault]] needs it)."""
    folder = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    patch = ROOT / "tests/faults/dec_q_sign_bit.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    done, figures, _ = run(tmp_path, rtl=folder / "rtl")
    assert done.returncode == 0 and figures["failures"] > 0, done.stdout + done.stderr


def garbled_laws(tmp_path):
    lines = LAW.read_text().split("\n")
    head = [i for i, line in enumerate(lines) if line.startswith("j,code,gm")][0]
    row8 = [i for i, line in enumerate(lines) if line.startswith("8,")][0]     # j = 8, mid-table
    j, code, gm = lines[row8].split(",")

    def with_row8(value):
        return lines[:row8] + [f"{j},{code},{value}"] + lines[row8 + 1:]

    cases = {"absent": None,
             "short": lines[:-3],
             "no header": lines[:head] + lines[head + 1:],
             "garbled number": with_row8(gm[:4] + "x" + gm[4:]),
             "gm rising": with_row8("0.990000"),
             "empty": [""]}
    paths = []
    for name, text in cases.items():
        path = tmp_path / (name.replace(" ", "_") + ".csv")
        if text is not None:
            path.write_text("\n".join(text))
        paths.append(path)
    return paths


def test_a_missing_or_garbled_law_fails(tmp_path):
    for law in garbled_laws(tmp_path):
        done, figures, _ = run(tmp_path, law=law)
        assert done.returncode != 0 and not figures, (law.name, done.stdout)


def test_a_missing_rtl_file_or_compile_error_fails(tmp_path):
    missing = copy_rtl(tmp_path)
    (missing / "eucvec_table.svh").unlink()
    done, figures, _ = run(tmp_path, rtl=missing)
    assert done.returncode != 0 and not figures, done.stdout
    broken = tmp_path / "broken"
    broken.mkdir()
    shutil.copy(ROOT / "rtl/eucvec_table.svh", broken)
    (broken / "eucvec_dec.sv").write_text(RTL.read_text().replace("endmodule", ""))
    done, figures, _ = run(tmp_path, rtl=broken)
    assert done.returncode != 0 and not figures, done.stdout


def test_a_missing_simulator_fails(tmp_path):
    """Every tool that the script uses but iverilog, on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("sh", "dirname", "mkdir", "cat", "grep", "sed", "head", "vvp"):
        os.symlink(shutil.which(tool), tools / tool)
    done, figures, _ = run(tmp_path, env={"PATH": str(tools)})
    assert done.returncode != 0 and not figures, done.stdout
    assert "iverilog is not on this machine" in done.stderr
