"""Bench runs of signoff sim, and ngspice decks on the kit's models, for the bench tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/primitives.toml"


def signoff(*arguments, timeout=600):
    """Run signoff from the repository's root and return what it printed; a failed run fails the test."""
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    print(f"bench test: signoff {' '.join(arguments)}")
    run = subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    assert run.returncode == 0, f"signoff {' '.join(arguments)} failed:\n{run.stdout}\n{run.stderr}"
    return run.stdout


def printed_at_tt(bench, *options, timeout=600, config=CONFIG):
    """Run a bench at tt; returns each name=word of the line that signoff prints for the bench."""
    printed = signoff("sim", config, bench, "--corner", "tt", *options, timeout=timeout)
    line = re.search(rf"(?m)^{bench} tt: (.*)$", printed)
    assert line, f"signoff sim printed no line for the {bench} bench at tt:\n{printed}"
    return dict(re.findall(r"(\w+)=([^,\s]+)", line[1]))


SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def kit_header(title, cells, vdd, corner="tt", temp=27):
    """The first lines of a deck on the kit's models at one corner, with the named cells' schematics."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lines = [f"* {title}", f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in cells]
    return lines + [f".temp {temp}", f"Vdd vdd 0 {vdd}"]


def ngspice(folder, name, lines, errors=False):
    """Run one deck on one thread in its own folder and return its output; unless errors, a failed run or
    an error fails the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text("\n".join(lines + [".end", ""]))
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    if not errors:
        assert run.returncode == 0, f"ngspice failed on {name}:\n{output}"
        assert "Error" not in output, f"ngspice reported an error on {name}:\n{output}"
    return output
