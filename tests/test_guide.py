"""The user guide's example of a row in a guard ring."""

import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

import filter_model as model

ROOT = Path(__file__).resolve().parent.parent
HEADING = "### Drawing a row in a guard ring"


def example():
    """The first Python block after the guide's heading."""
    text = (ROOT / "README.md").read_text()
    assert HEADING in text, f"the README has no section '{HEADING}'"
    block = re.search(r"```python\n(.*?)```", text[text.index(HEADING):], re.S)
    assert block, "the section holds no Python example"
    return block.group(1)


def test_example_draws_a_ringed_row(tmp_path):
    (tmp_path / "example.py").write_text(example())
    print("guide: running the README's row example")
    result = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = gdstk.read_gds(str(tmp_path / "nfet_example.gds"))
    (cell,) = written.top_level()
    assert cell.name == "nfet_example"
    assert {label.text for label in cell.get_labels()} >= {"D", "G", "S", "VSS"}

    # Check the ring with the project's own guard-ring check
    (tmp_path / "obligations.toml").write_text(
        '[[ring]]\ncell = "nfet_example"\ndevices = "nfet"\nring = "p+"\nlayout = "nfet_example.gds"\n')
    print("guide: guard-ring check on the example")
    checked = subprocess.run([sys.executable, "-m", "midac", "check-layout", "--obligations", "obligations.toml"],
                             cwd=tmp_path, capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert "midac: guard ring nfet_example nfet in p+ PASS" in checked.stdout


# Commands the test leaves to make test, with the reason printed
NOT_RUN = {
    "make": "make test itself",
    "signoff": "a signoff run, which make test makes for each configuration",
    "build/venv/bin/midac datasheet": "a whole signoff run whose inputs match the tree; make pages runs each page",
}


def commands():
    """Indented command lines of the README, outside its Python blocks."""
    text = re.sub(r"```.*?```", "", (ROOT / "README.md").read_text(), flags=re.S)
    return [line.strip() for line in text.splitlines() if line.startswith("    ") and line.strip()]


def system_python3(folder):
    """A python3 that starts without site-packages, first on the PATH."""
    folder.mkdir()
    path = [entry for entry in os.environ["PATH"].split(os.pathsep)
            if Path(entry).resolve() != (ROOT / "build/venv/bin").resolve()]
    real = shutil.which("python3", path=os.pathsep.join(path))
    wrapper = folder / "python3"
    wrapper.write_text(f"#!/bin/sh\nexec {real} -S \"$@\"\n" if real else "#!/bin/sh\nexit 127\n")
    wrapper.chmod(0o755)
    return os.pathsep.join([str(folder)] + path)


def test_readme_commands_run_without_the_system_packages(tmp_path):
    path = system_python3(tmp_path / "bin")
    record = tmp_path / "run.log"
    record.write_text(model.write(model.step_outputs(6 / 14, model.record_length(6 / 14))))
    ran, skipped = 0, 0
    for command in commands():
        words = shlex.split(command)
        assert words[0] in ("make", "signoff", "build/venv/bin/midac", "build/venv/bin/python"), (
            f"the README's command '{command}' does not name the project's environment")
        reason = next((why for start, why in NOT_RUN.items() if command.startswith(start)), None)
        if reason:
            print(f"guide: not run, needs {reason}: {command}")
            skipped += 1
            continue

        # Write into the test's folder, and read a closed-form step record
        words = [str(tmp_path / Path(word).name) if previous == "--out" else word
                 for previous, word in zip([""] + words, words)]
        words = [str(record) if word == "build/filter_ideal/run.log" else word for word in words]
        print(f"guide: {' '.join(words)}")
        done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PATH=path))
        assert done.returncode == 0, f"{command}\n{done.stdout[-1000:]}{done.stderr[-1000:]}"
        ran += 1
    print(f"guide: {ran} commands ran, {skipped} left to make test")
    assert ran >= 10
    assert "python3 -m midac" not in (ROOT / "README.md").read_text()
