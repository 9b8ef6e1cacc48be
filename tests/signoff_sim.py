"""Bench runs of signoff sim for the bench tests."""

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


def printed_at_tt(bench, *options, timeout=600):
    """Run a bench at tt; returns each name=word of the line that signoff prints for the bench."""
    printed = signoff("sim", CONFIG, bench, "--corner", "tt", *options, timeout=timeout)
    line = re.search(rf"(?m)^{bench} tt: (.*)$", printed)
    assert line, f"signoff sim printed no line for the {bench} bench at tt:\n{printed}"
    return dict(re.findall(r"(\w+)=([^,\s]+)", line[1]))
