"""The user guide's example of a row in a guard ring."""

import re
import subprocess
import sys
from pathlib import Path

import gdstk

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
