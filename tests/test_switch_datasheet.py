"""Switch datasheet script."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/switch_datasheet.py"
VALUES = ROOT / "tests/cases/switch_values.csv"

# Post script figures at each corner: ron, its level, step, its level, bare step, its level, nfet ron
POSTED = {
    "tt": (2.5, 1.2, -0.5, 0.6, 28.5, 1.5, 0.375),
    "ss_1v62_125c": (4.25, 0.96, -0.75, 0.4275, 24.75, 1.32, 0.75),
    "ss_1v62_m40c": (6.75, 0.9375, 1.25, 0.555, -20.5, 0.3, 0.5),
    "ff_1v98_m40c": (1.5, 1.335, 2.25, 0.3, 34.5, 1.68, 0.25),
    "ff_1v98_125c": (1.75, 1.5075, -1.5, 0.645, 44.5, 1.68, 0.375),
}
NAMES = ("ron_kohm", "ron_level_v", "pedestal_mv", "pedestal_level_v", "bare_pedestal_mv", "bare_level_v",
         "nfet_ron_kohm")


def write_spec(folder, values_text=None, skip=None):
    """A spec folder as signoff leaves it: values.csv and each corner's post.log."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES.read_text() if values_text is None else values_text)
    for corner, figures in POSTED.items():
        lines = [f"{name} = {value}" for name, value in zip(NAMES, figures) if (corner, name) != skip]
        (spec / "switch" / corner).mkdir(parents=True)
        (spec / "switch" / corner / "post.log").write_text("switch_levels: 11 levels\n" + "\n".join(lines) + "\n")
    return spec


def run(spec, out):
    print(f"switch datasheet: script on {spec}")
    return subprocess.run([sys.executable, str(SCRIPT), "--spec", str(spec), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_datasheet_from_schematic_figures(tmp_path):
    out = tmp_path / "switch.rst"
    result = run(write_spec(tmp_path / "primitives.sim.switch"), out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "``signoff sim signoff/primitives.toml switch --schematic``, on the schematics" in text
    assert "XN2, XN4  sky130_fd_pr__nfet_01v8_lvt  main" in text
    assert "switch_pedestal is missed at ff_1v98_m40c." in text

    # Margins: 10 kohm less the value; the nearer of the two pedestal limits
    corner_lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()[:1] and line.split()[0] in POSTED}
    assert corner_lines["tt"][3:] == ["2.5", "1.2", "7.5", "-0.5", "0.6", "1.5", "28.5", "0.375"]
    assert corner_lines["ss_1v62_m40c"][3:] == ["6.75", "0.9375", "3.25", "1.25", "0.555", "0.75", "-20.5", "0.5"]
    assert corner_lines["ff_1v98_m40c"][3:] == ["1.5", "1.335", "8.5", "2.25", "0.3", "-0.25", "34.5", "0.25"]


def test_datasheet_from_a_signoff_run_names_that_command(tmp_path):
    out = tmp_path / "switch.rst"
    result = run(write_spec(tmp_path / "primitives", VALUES.read_text().replace("schematic", "layout")), out)
    assert result.returncode == 0, result.stderr
    assert "``signoff run signoff/primitives.toml``, on the extracted layout" in out.read_text()


def without_corner(corner):
    return "".join(line for line in VALUES.read_text().splitlines(keepends=True) if f",{corner}," not in line)


@pytest.mark.parametrize("case, message", [
    ("missing corner", "has no value of switch_on_resistance at ss_1v62_m40c"),
    ("missing pedestal", "has no value of switch_pedestal at ff_1v98_125c"),
    ("missing post log", "ff_1v98_m40c/post.log does not exist"),
    ("missing posted figure", "holds no bare_pedestal_mv"),
    ("disagreeing logs", "tt: switch_on_resistance is 2.6 in values.csv but 2.5 in post.log"),
    ("garbled value", "'nan' is not a finite number"),
    ("duplicated row", "a second value of switch_pedestal at tt"),
    ("mixed netlists", "mixes layout and schematic figures"),
    ("no values file", "values.csv does not exist"),
])
def test_datasheet_refuses(tmp_path, case, message):
    print(f"switch datasheet: refusing on {case}")
    text, skip, folder = VALUES.read_text(), None, tmp_path / "primitives.sim.switch"
    if case == "missing corner":
        text = without_corner("ss_1v62_m40c")
    elif case == "missing pedestal":
        text = text.replace("switch_pedestal,ff_1v98_125c,-1.5,mV,schematic\n", "")
    elif case == "missing posted figure":
        skip = ("ss_1v62_125c", "bare_pedestal_mv")
    elif case == "disagreeing logs":
        text = text.replace("switch_on_resistance,tt,2.5,", "switch_on_resistance,tt,2.6,")
    elif case == "garbled value":
        text = text.replace("switch_pedestal,tt,-0.5,", "switch_pedestal,tt,nan,")
    elif case == "duplicated row":
        text += "switch_pedestal,tt,-0.5,mV,schematic\n"
    elif case == "mixed netlists":
        text = text.replace("switch_pedestal,tt,-0.5,mV,schematic", "switch_pedestal,tt,-0.5,mV,layout")
    spec = write_spec(folder, text, skip)
    if case == "missing post log":
        (spec / "switch/ff_1v98_m40c/post.log").unlink()
    elif case == "no values file":
        (spec / "values.csv").unlink()
    out = tmp_path / "switch.rst"
    result = run(spec, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()
