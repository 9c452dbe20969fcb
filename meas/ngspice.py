"""Running ngspice from a command bench (model/bench.py, meas/density.py): the signoff variables
that it runs under, a deck made from a template with its top's .include line replaced and the
project's includes inlined, and one ngspice run in its own folder, which fails on a non-zero exit
or an error line.
"""
import os
import subprocess
from pathlib import Path

from . import MeasureError

TOP_LINE = ".include $ROOT/spice/eucvec.spice"


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")):
    """The signoff variables that a command bench runs under; a missing one fails."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {' '.join(missing)} (a command bench runs under signoff)")
    return {name: os.environ[name] for name in names}


def deck(template, top, root):
    """The template deck with its top's .include line replaced by the lines of top."""
    lines = Path(template).read_text().split("\n")
    found = [i for i, line in enumerate(lines) if line.strip() == TOP_LINE]
    if len(found) != 1:
        raise MeasureError(f"{template}: expected one line '{TOP_LINE}'")
    body = lines[1:found[0]] + lines[found[0] + 1:]
    return "\n".join([lines[0]] + top + [inline(line, root) for line in body]) + "\n"


def inline(line, root, depth=0):
    """$ROOT made the project's root; a project file's .include is inlined, with its own $ROOT
    made the root too (ngspice reads $ROOT in an included file as it stands)."""
    line = line.replace("$ROOT", str(root))
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_relative_to(root):
        if depth > 4:
            raise MeasureError(f"{words[1]}: includes nest too deep")
        try:
            text = Path(words[1]).read_text()
        except OSError as error:
            raise MeasureError(f"{words[1]}: {error.strerror}") from None
        return "\n".join(inline(inner, root, depth + 1) for inner in text.split("\n"))
    return line


def run(folder, name, text):
    """ngspice in its own folder; a non-zero exit or an error line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    errors = [line for line in output.split("\n") if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice {folder / name}.sp failed: {(errors or ['exit %d' % done.returncode])[0]}")
