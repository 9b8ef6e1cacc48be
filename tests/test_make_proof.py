"""make proof where ngspice fails."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("make", "sh", "cp", "mkdir", "rm", "grep", "tail")


def project(folder, deck):
    """The Makefile and a deck in a folder whose environment counts as built."""
    (folder / "benches").mkdir(parents=True)
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder / name)
    (folder / "benches/filter_ideal.sp").write_text(deck)
    (folder / "build").mkdir()
    (folder / "build/setup.stamp").touch()
    return folder


def proof(folder, path):
    print(f"make proof: PATH={path}")
    done = subprocess.run(["make", "proof"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PATH=path))
    print(done.stdout + done.stderr, end="")
    return done


def test_failed_deck_names_its_log_and_first_error(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "benches/filter_ideal.sp").read_text().replace(
        "* OTAs and the two halves\n", "* OTAs and the two halves\nXbroken a b nokit_cell\n")
    done = proof(project(tmp_path, deck), os.environ["PATH"])
    assert done.returncode != 0
    assert "make: ngspice failed; its log is build/filter_ideal/run.log" in done.stdout
    log = (tmp_path / "build/filter_ideal/run.log").read_text()
    first = next(line for line in log.splitlines() if "error" in line.lower())
    assert f"make: {first}" in done.stdout


def printed(done):
    """The lines that make prints after naming the failed run's log."""
    lines = done.stdout.splitlines()
    start = lines.index("make: ngspice failed; its log is build/filter_ideal/run.log") + 1
    return [line.removeprefix("make: ") for line in lines[start:] if line.startswith("make: ")]


def test_unknown_command_is_printed_before_what_it_stops(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "benches/filter_ideal.sp").read_text()
    assert "\ntran 10n " in deck
    done = proof(project(tmp_path, deck.replace("\ntran 10n ", "\ntrann 10n ")), os.environ["PATH"])
    assert done.returncode != 0
    log = (tmp_path / "build/filter_ideal/run.log").read_text().splitlines()
    cause = log.index("trann: no such command available in ngspice")
    first_error = next(index for index, line in enumerate(log) if "error" in line.lower())
    assert cause < first_error, "the unknown command comes before the first error line"
    assert printed(done) == log[cause:cause + 2]


def test_bad_capacitor_value_is_printed_with_its_instance(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "benches/filter_ideal.sp").read_text()
    number = next(index for index, line in enumerate(deck.splitlines(), 1) if line.startswith("Cinput_p "))
    assert deck.count("Cinput_p xp 0 {cin}\n") == 1, "the deck's input capacitor line has changed"
    deck = deck.replace("Cinput_p xp 0 {cin}\n", "Cinput_p xp 0 ten\n")
    done = proof(project(tmp_path, deck), os.environ["PATH"])
    assert done.returncode != 0
    shown = printed(done)
    assert shown[0] == f"Error on line {number} or its substitute:"
    assert shown[1].split() == ["c.xota0.cinput_p", "x0p", "0", "ten"]
    assert len(shown) == 2


def test_missing_ngspice_is_named(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in TOOLS:
        found = shutil.which(tool)
        if found is None:
            pytest.fail(f"{tool} is not on PATH")
        (tools / tool).symlink_to(found)
    done = proof(project(tmp_path / "project", (ROOT / "benches/filter_ideal.sp").read_text()), str(tools))
    assert done.returncode != 0
    assert "make: ngspice failed; its log is build/filter_ideal/run.log" in done.stdout
    assert any(line.startswith("make: ") and "ngspice: not found" in line for line in done.stdout.splitlines())
