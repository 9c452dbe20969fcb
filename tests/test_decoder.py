"""The decoder in Icarus against the generated per-state vectors (tb/eucvec_dec_vectors_tb.sv),
with a stopped-clock reset case; and the check itself refuses a wrong or short vector file."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VECTORS = ROOT / "benches/eucvec_vectors.csv"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on this machine"
    out = tmp_path_factory.mktemp("dec") / "dec_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", "rtl", "-o", str(out), "rtl/eucvec_dec.sv", "tb/eucvec_dec_vectors_tb.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return out


def run(bench, vectors):
    return subprocess.run(["vvp", "-n", str(bench), f"+vectors={vectors}"], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_decoder_emits_the_generated_vectors(bench):
    done = run(bench, VECTORS)
    found = re.search(r"dec_vectors: (\d+) passed, (\d+) failed", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    assert int(found[2]) == 0 and int(found[1]) >= 192


def test_a_wrong_vector_fails(bench, tmp_path):
    lines = VECTORS.read_text().split("\n")
    index = next(i for i, line in enumerate(lines) if line.startswith("5,0,0,"))
    fields = lines[index].split(",")
    fields[3] = str(int(fields[3]) ^ 1)   # CI of state 5 off by one LSB
    lines[index] = ",".join(fields)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("\n".join(lines))
    done = run(bench, wrong)
    assert done.returncode != 0 or "FATAL" in done.stdout.upper() + done.stderr.upper()
    assert not re.search(r"dec_vectors: \d+ passed, 0 failed", done.stdout)


def test_a_short_or_missing_vector_file_fails(bench, tmp_path):
    short = tmp_path / "short.csv"
    short.write_text("\n".join(VECTORS.read_text().split("\n")[:50]))
    for path in (short, tmp_path / "absent.csv"):
        done = run(bench, path)
        assert not re.search(r"dec_vectors: \d+ passed, 0 failed", done.stdout), path
