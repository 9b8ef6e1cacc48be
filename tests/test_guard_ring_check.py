"""Guard-ring layout check."""

import math
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy
import pytest

from midac import cap_array
from midac.__main__ import main
from midac.checks import guard_ring, obligations

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/guard_ring_cases.py"

# Farthest inner-edge points by hand: half the cut gap along the edge, 0.12 um of cut enclosure across it
WITHIN = math.hypot(1.97 / 2, 0.12)
PAST = math.hypot(2.0 / 2, 0.12)
BARE = math.hypot(2.0 + 0.12, 0.12)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Folder of the GDS cases, drawn by their script for this run."""
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    print(f"guard ring: drawing the cases into {folder}")
    written = subprocess.run([sys.executable, str(SCRIPT), "--out", str(folder)], capture_output=True, text=True)
    print(written.stdout + written.stderr, end="")
    assert written.returncode == 0
    return folder


def layouts(folder):
    """The check's layout pattern for GDS files in folder."""
    return str(folder / "{cell}.gds")


def ring_tables(*rings):
    """[[ring]] tables of (cell, devices, ring) or (cell, devices, ring, layout)."""
    text = ""
    for entry in rings:
        text += f'[[ring]]\ncell = "{entry[0]}"\ndevices = "{entry[1]}"\nring = "{entry[2]}"\n'
        if len(entry) > 3:
            text += f'layout = "{entry[3]}"\n'
        text += "\n"
    return text


def write(directory, text):
    path = directory / "obligations.toml"
    path.write_text(text)
    return path


def check(capsys, path, pattern):
    """Exit code and printed lines of check-layout; all lines are printed again."""
    earlier = capsys.readouterr().out
    code = main(["check-layout", "--obligations", str(path), "--layout", pattern])
    output = capsys.readouterr().out
    print(earlier + output, end="")
    return code, output.splitlines()


def run_rings(capsys, directory, *rings, pattern):
    print(f"guard ring: checking {', '.join(' '.join(entry[:3]) for entry in rings)}")
    return check(capsys, write(directory, ring_tables(*rings)), pattern)


def rewrite(source, name, directory, change):
    """A copy of a case whose top cell is renamed and changed in place."""
    library = gdstk.read_gds(str(source))
    cell = library.top_level()[0]
    cell.name = name
    change(library, cell)
    path = directory / f"{name}.gds"
    library.write_gds(str(path))
    return path


def test_committed_obligations_list_the_rings():
    print("guard ring: reading the committed obligations")
    listed = obligations.read(ROOT / obligations.OBLIGATIONS)
    pairs = [("nfet", "p+"), ("pfet", "n+")]
    expected = [(cell, *pair) for cell in ("switch_complementary", "switch_complementary_bare") for pair in pairs]
    expected += [("switch_nfet", "nfet", "p+")]
    expected += [(cell, *pair) for cell in ("inverter", "nand2", "phase_driver") for pair in pairs]
    expected += [("diff_pair", "pfet", "n+"), ("mirror_tail", "pfet", "n+"), ("mirror_tail_simple", "pfet", "n+"),
                 ("mirror_sinks", "nfet", "p+"), ("mirror_loads", "pfet", "n+")]
    expected += [(f"cap_array_6_14_{arrangement}", "mim", "p+")
                 for arrangement in ("plain", "symmetric", "correlated", "centroid_correlated")]
    expected += [("ota", "pfet", "n+"), ("ota", "pfet", "n+"), ("ota", "nfet", "p+")]
    expected += [("cmfb", "mim", "p+"), ("cmfb", "nfet", "p+"), ("cmfb", "pfet", "n+")]
    assert [(entry["cell"], entry["devices"], entry["ring"]) for entry in listed.rings] == expected
    blocks = ("ota", "cmfb")
    assert {entry["cell"]: entry["rings"] for entry in listed.rings if "rings" in entry and entry["cell"] not in blocks} \
        == {"switch_nfet": 2, "mirror_tail": 2, "mirror_sinks": 2, "mirror_loads": 2}
    assert [entry.get("rings") for entry in listed.rings if entry["cell"] == "ota"] == [None, 6, 5]
    assert [entry.get("rings") for entry in listed.rings if entry["cell"] == "cmfb"] == [None, 8, 8]
    assert all("layout" not in entry for entry in listed.rings)
    assert {entry["cell"]: entry["gates"] for entry in listed.rings if "gates" in entry} == {"ota": ["INP", "INN"]}
    assert len(listed.arrays) == 2


def test_ring_present_passes(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_present", "nfet", "p+"), ("guard_ring_present", "pfet", "n+"),
                            pattern=layouts(cases))
    assert code == 0
    assert lines[0].startswith("midac: guard ring guard_ring_present nfet in p+ PASS: 2 nfet gates in one closed "
                               "p+ ring, hole 6.000 x 4.000 um, 42 contacts")
    assert lines[1].startswith("midac: guard ring guard_ring_present pfet in n+ PASS: 1 pfet gate in one closed "
                               "n+ ring, hole 4.000 x 4.000 um")
    assert lines[-1].startswith("midac: check-layout PASS: 2 of 2 rings closed and contacted; worst ")
    result = guard_ring.check_ring({"cell": "guard_ring_present", "devices": "nfet", "ring": "p+"}, layouts(cases))
    assert result.state == "pass" and result.gates == 2
    assert result.hole == pytest.approx((6.0, 4.0))
    assert result.distance < 0.25


def test_ring_absent_fails(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_absent", "nfet", "p+"), ("guard_ring_absent", "pfet", "n+"),
                            pattern=layouts(cases))
    assert code == 1
    assert lines[:2] == [
        "midac: guard ring guard_ring_absent nfet in p+ FAIL: 2 nfet gates and no p+ tap outside nwell in the cell",
        "midac: guard ring guard_ring_absent pfet in n+ FAIL: 1 pfet gate and no n+ tap in nwell in the cell",
    ]
    assert lines[-1].startswith("midac: check-layout FAIL: 2 of 2 rings fail; worst guard_ring_absent nfet in p+: ")


def test_fault_line_names_the_cell(tmp_path, cases, capsys):
    print("guard ring: the line that a sign-off fault looks for")
    rewrite(cases / "guard_ring_absent.gds", "switch_complementary", tmp_path, lambda library, cell: None)
    code, lines = run_rings(capsys, tmp_path, ("switch_complementary", "nfet", "p+"),
                            pattern=str(tmp_path / "{cell}.gds"))
    assert code == 1
    assert lines[0].startswith("midac: guard ring switch_complementary nfet in p+ FAIL: ")
    assert "switch_complementary nfet in p+ FAIL" in lines[0]


def test_ring_open_by_one_gap_fails(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_open", "nfet", "p+"), ("guard_ring_open", "pfet", "n+"),
                            pattern=layouts(cases))
    assert code == 1
    assert lines[0] == ("midac: guard ring guard_ring_open nfet in p+ FAIL: 2 of 2 nfet gates lie in free space "
                        "that reaches the cell's border, so the p+ ring around the group is open or absent")
    assert lines[1].startswith("midac: guard ring guard_ring_open pfet in n+ PASS: ")


@pytest.mark.parametrize("devices, ring, count, other", [("nfet", "p+", "2 of 2 nfet gates lie", "an n+"),
                                                         ("pfet", "n+", "1 of 1 pfet gate lies", "a p+")])
def test_ring_of_the_wrong_type_fails(tmp_path, cases, capsys, devices, ring, count, other):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_wrong_type", devices, ring), pattern=layouts(cases))
    assert code == 1
    assert lines[0] == (f"midac: guard ring guard_ring_wrong_type {devices} in {ring} FAIL: {count} in free space "
                        f"that reaches the cell's border, so the {ring} ring around the group is open or absent; "
                        f"{other} ring closes around the group instead")


def test_gate_outside_the_ring_fails(tmp_path, cases, capsys):
    print("guard ring: a third nfet gate outside the p+ ring")

    def add_gate(library, cell):
        cell.add(gdstk.rectangle((-4.0, 1.5), (-2.0, 2.5), layer=65, datatype=20))
        cell.add(gdstk.rectangle((-3.075, 1.37), (-2.925, 2.63), layer=66, datatype=20))

    rewrite(cases / "guard_ring_present.gds", "outside", tmp_path, add_gate)
    code, lines = run_rings(capsys, tmp_path, ("outside", "nfet", "p+"), pattern=str(tmp_path / "{cell}.gds"))
    assert code == 1
    assert lines[0].startswith("midac: guard ring outside nfet in p+ FAIL: 1 of 3 nfet gates lies in free space")


def test_side_without_contacts_fails(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_bare_side", "nfet", "p+"), pattern=layouts(cases))
    assert code == 1
    assert lines[0].startswith("midac: guard ring guard_ring_bare_side nfet in p+ FAIL: 2 nfet gates in one closed "
                               "p+ ring, hole 6.000 x 4.000 um, 34 contacts, farthest inner-edge point (6.000, 2.000) "
                               "um is 2.123 um from a contact, past the reach of 1.0 um")
    result = guard_ring.check_ring({"cell": "guard_ring_bare_side", "devices": "nfet", "ring": "p+"}, layouts(cases))
    assert result.distance == pytest.approx(BARE, abs=1e-6)


def test_cuts_without_li1_fail(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_uncovered", "nfet", "p+"), pattern=layouts(cases))
    assert code == 1
    assert lines[0] == ("midac: guard ring guard_ring_uncovered nfet in p+ FAIL: 2 nfet gates in one closed p+ ring, "
                        "hole 6.000 x 4.000 um, and the ring carries no licon cut covered by li1")


@pytest.mark.parametrize("case, state, distance", [("guard_ring_reach_within", "pass", WITHIN),
                                                   ("guard_ring_reach_past", "fail", PAST)])
def test_contact_reach_edge(tmp_path, cases, capsys, case, state, distance):
    # A cut gap of 1.97 um leaves the gap's midpoint 0.992 um from a cut, inside the 1 um reach; 2 um leaves it
    # 1.007 um, just past it
    code, lines = run_rings(capsys, tmp_path, (case, "nfet", "p+"), pattern=layouts(cases))
    assert code == (0 if state == "pass" else 1)
    assert f"farthest inner-edge point (3.000, 0.000) um is {distance:.3f} um from a contact" in lines[0]
    result = guard_ring.check_ring({"cell": case, "devices": "nfet", "ring": "p+"}, layouts(cases))
    assert result.state == state
    assert result.distance == pytest.approx(distance, abs=1e-6)
    assert result.farthest == pytest.approx((3.0, 0.0))


@pytest.mark.parametrize("mirrored", [False, True])
def test_farthest_point_in_either_order(tmp_path, cases, mirrored):
    # The case has a 1.97 um cut gap at the bottom and a 1 um gap at the top; the mirror swaps them
    print(f"guard ring: the farthest point with the wide gap at the {'top' if mirrored else 'bottom'}")
    path = cases / "guard_ring_reach_within.gds"
    if mirrored:
        def reflect(library, cell):
            inner = library.new_cell("inner")
            inner.add(*cell.polygons)
            cell.remove(*cell.polygons)
            cell.add(gdstk.Reference(inner, (0, 4), x_reflection=True))
        path = rewrite(path, "mirrored", tmp_path, reflect)
    cell = "mirrored" if mirrored else "guard_ring_reach_within"
    result = guard_ring.check_ring({"cell": cell, "devices": "nfet", "ring": "p+", "layout": str(path)})
    assert result.state == "pass"
    assert result.distance == pytest.approx(WITHIN, abs=1e-6)
    assert result.farthest == pytest.approx((3.0, 4.0 if mirrored else 0.0))


@pytest.mark.parametrize("names, verdict, worst", [
    (("guard_ring_present", "guard_ring_reach_within"), "PASS",
     f"2 of 2 rings closed and contacted; worst guard_ring_reach_within nfet in p+, {WITHIN:.3f} um from a contact"),
    (("guard_ring_bare_side", "guard_ring_reach_past"), "FAIL",
     "2 of 2 rings fail; worst guard_ring_bare_side nfet in p+: 2 nfet gates"),
    (("guard_ring_absent", "guard_ring_bare_side"), "FAIL",
     "2 of 2 rings fail; worst guard_ring_absent nfet in p+: 2 nfet gates and no p+ tap"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_ring_is_named_in_either_order(tmp_path, cases, capsys, names, verdict, worst, reverse):
    order = names[::-1] if reverse else names
    code, lines = run_rings(capsys, tmp_path, *((case, "nfet", "p+") for case in order), pattern=layouts(cases))
    assert code == (0 if verdict == "PASS" else 1)
    assert len(lines) == 3
    assert lines[-1].startswith(f"midac: check-layout {verdict}: {worst}")


def test_capm_group_in_a_closed_p_ring_passes(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_mim_present", "mim", "p+"), pattern=layouts(cases))
    assert code == 0
    assert lines[0].startswith("midac: guard ring guard_ring_mim_present mim in p+ PASS: 4 capm shapes in one closed "
                               "p+ ring, hole 8.000 x 8.000 um, 66 contacts")
    assert lines[-1].startswith("midac: check-layout PASS: 1 of 1 rings closed and contacted; "
                                "worst guard_ring_mim_present mim in p+, ")
    result = guard_ring.check_ring({"cell": "guard_ring_mim_present", "devices": "mim", "ring": "p+"}, layouts(cases))
    assert result.state == "pass" and result.gates == 4
    assert result.hole == pytest.approx((8.0, 8.0))
    assert result.distance < 0.25


@pytest.mark.parametrize("case, message", [
    ("guard_ring_mim_absent", "4 capm shapes and no p+ tap outside nwell in the cell"),
    ("guard_ring_mim_open", "4 of 4 capm shapes lie in free space that reaches the cell's border, so the p+ ring "
                            "around the group is open or absent"),
    ("guard_ring_mim_wrong_type", "4 capm shapes and no p+ tap outside nwell in the cell; an n+ ring closes around "
                                  "the group instead"),
])
def test_capm_group_without_a_closed_p_ring_fails(tmp_path, cases, capsys, case, message):
    code, lines = run_rings(capsys, tmp_path, (case, "mim", "p+"), pattern=layouts(cases))
    assert code == 1
    assert lines[0] == f"midac: guard ring {case} mim in p+ FAIL: {message}"
    assert lines[-1].startswith(f"midac: check-layout FAIL: 1 of 1 rings fail; worst {case} mim in p+: ")


def test_capm_outside_the_ring_fails(tmp_path, cases, capsys):
    print("guard ring: a fifth capm square outside the p+ ring")

    def add_capm(library, cell):
        cell.add(gdstk.rectangle((-4.0, 3.0), (-2.0, 5.0), layer=89, datatype=44))

    rewrite(cases / "guard_ring_mim_present.gds", "outside", tmp_path, add_capm)
    code, lines = run_rings(capsys, tmp_path, ("outside", "mim", "p+"), pattern=str(tmp_path / "{cell}.gds"))
    assert code == 1
    assert lines[0] == ("midac: guard ring outside mim in p+ FAIL: 1 of 5 capm shapes lies in free space that reaches "
                        "the cell's border, so the p+ ring around the group is open or absent")


def test_cell_without_capm_fails(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_present", "mim", "p+"), pattern=layouts(cases))
    assert code == 1
    assert lines[0] == "midac: guard ring guard_ring_present mim in p+ FAIL: no capm in cell guard_ring_present"


def test_garbage_gds_fails(tmp_path, capsys):
    print("guard ring: checking a GDS of garbage bytes")
    (tmp_path / "garbage.gds").write_bytes(bytes(range(256)) * 8)
    code, lines = run_rings(capsys, tmp_path, ("garbage", "nfet", "p+"), pattern=str(tmp_path / "{cell}.gds"))
    assert code == 2
    assert lines[0].startswith(f"midac: guard ring garbage nfet in p+ FAIL: cannot read {tmp_path / 'garbage.gds'} "
                               "as GDS")


def test_missing_gds_fails(tmp_path, capsys):
    code, lines = run_rings(capsys, tmp_path, ("absent", "nfet", "p+"), pattern=str(tmp_path / "{cell}.gds"))
    assert code == 2
    assert lines[0] == f"midac: guard ring absent nfet in p+ FAIL: {tmp_path / 'absent.gds'} does not exist"
    assert lines[-1].startswith("midac: check-layout FAIL: 1 of 1 rings fail; worst absent nfet in p+: ")


def test_cell_missing_from_gds_fails(tmp_path, cases, capsys):
    path = cases / "guard_ring_present.gds"
    code, lines = run_rings(capsys, tmp_path, ("absent", "nfet", "p+", str(path)), pattern=layouts(cases))
    assert code == 1
    assert lines[0] == f"midac: guard ring absent nfet in p+ FAIL: {path} has no cell absent"


def test_no_gates_of_the_listed_kind_fail(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_nfet_only", "pfet", "n+"),
                            ("guard_ring_nfet_only", "nfet", "p+"), pattern=layouts(cases))
    assert code == 1
    assert lines[0] == "midac: guard ring guard_ring_nfet_only pfet in n+ FAIL: no pfet in cell guard_ring_nfet_only"
    assert lines[1].startswith("midac: guard ring guard_ring_nfet_only nfet in p+ PASS: ")


def test_gates_in_two_separate_rings_fail(tmp_path, cases, capsys):
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_two_rings", "nfet", "p+"), pattern=layouts(cases))
    assert code == 1
    assert lines[0] == ("midac: guard ring guard_ring_two_rings nfet in p+ FAIL: 2 nfet gates sit in 2 separate p+ "
                        "rings, and the group must share one")


def side_by_side(directory, name, first, second):
    """A case holding two others' shapes, the second moved 20 um to the right."""
    cell = gdstk.Cell(name)
    for index, source in enumerate((first, second)):
        for polygon in gdstk.read_gds(str(source)).top_level()[0].polygons:
            cell.add(polygon.copy().translate(20.0 * index, 0))
    library = gdstk.Library()
    library.add(cell)
    path = directory / f"{name}.gds"
    library.write_gds(str(path))
    return path


def test_gates_in_the_listed_number_of_rings_pass(tmp_path, cases, capsys):
    print("guard ring: two separate rings where the obligation lists two")
    entry = {"cell": "guard_ring_two_rings", "devices": "nfet", "ring": "p+", "rings": 2}
    result = guard_ring.check_ring(entry, layouts(cases))
    assert result.state == "pass"
    assert result.message.startswith("2 nfet gates in 2 closed p+ rings, the worst with a hole of ")


@pytest.mark.parametrize("rings", [1, 3])
def test_gates_in_another_number_of_rings_fail(tmp_path, cases, rings):
    print(f"guard ring: two separate rings where the obligation lists {rings}")
    entry = {"cell": "guard_ring_two_rings", "devices": "nfet", "ring": "p+", "rings": rings}
    result = guard_ring.check_ring(entry, layouts(cases))
    assert result.state == "fail"
    listed = "the group must share one" if rings == 1 else "the obligation lists 3"
    assert result.message == f"2 nfet gates sit in 2 separate p+ rings, and {listed}"


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("other, state, distance", [
    ("guard_ring_reach_within", "pass", WITHIN),
    ("guard_ring_reach_past", "fail", PAST),
])
def test_worst_of_two_rings_in_either_order(tmp_path, cases, reverse, other, state, distance):
    # A closed ring with cuts all round beside a ring whose cut gap lies near or past the reach
    names = [cases / "guard_ring_present.gds", cases / f"{other}.gds"]
    if reverse:
        names.reverse()
    print(f"guard ring: {names[0].stem} left of {names[1].stem}")
    path = side_by_side(tmp_path, "two", *names)
    result = guard_ring.check_ring({"cell": "two", "devices": "nfet", "ring": "p+", "rings": 2, "layout": str(path)})
    assert result.state == state
    assert result.distance == pytest.approx(distance, abs=1e-6)
    assert result.farthest == pytest.approx((3.0 if reverse else 23.0, 0.0))


RING = '[[ring]]\ncell = "guard_ring_present"\ndevices = "nfet"\nring = "p+"\n'


@pytest.mark.parametrize("text, message", [
    ('[[ring]\ncell = "guard_ring_present"\n', "cannot read"),
    (RING + 'side = "left"\n', "ring 1 has unknown keys side"),
    (RING + "rings = 0\n", "ring 1 needs a whole number of 1 or more for rings, not 0"),
    (RING + 'rings = "2"\n', "ring 1 needs a whole number of 1 or more for rings, not '2'"),
    (RING + "rings = 1.5\n", "ring 1 needs a whole number of 1 or more for rings, not 1.5"),
    ('[[ring]]\ncell = "guard_ring_present"\ndevices = "nfet"\n', "ring 1 lacks ring"),
    ('[[ring]]\ncell = 3\ndevices = "nfet"\nring = "p+"\n', "ring 1 needs a name for cell, not 3"),
    ('[[ring]]\ncell = "guard_ring_present"\ndevices = ["nfet"]\nring = "p+"\n', "ring 1 needs a name for devices"),
    ('[[ring]]\ncell = "guard_ring_present"\ndevices = "nmos"\nring = "p+"\n',
     "ring 1 lists devices 'nmos'; devices must be nfet, pfet or mim"),
    ('[[ring]]\ncell = "guard_ring_present"\ndevices = "nokit_mim"\nring = "p+"\n',
     "ring 1 lists devices 'nokit_mim'; devices must be nfet, pfet or mim"),
    ('[[ring]]\ncell = "guard_ring_present"\ndevices = "MIM"\nring = "p+"\n',
     "ring 1 lists devices 'MIM'; devices must be nfet, pfet or mim"),
    ('[[ring]]\ncell = "guard_ring_present"\ndevices = "nfet"\nring = "p"\n',
     "ring 1 lists ring 'p'; ring must be p+ or n+"),
    (RING + "\n" + RING, "ring 2 repeats ring 1, guard_ring_present nfet in p+"),
    (RING + 'gates = "INP"\n', "ring 1 needs a list of net names for gates, not 'INP'"),
    (RING + "gates = []\n", "ring 1 needs a list of net names for gates, not []"),
    (RING + 'gates = ["INP", ""]\n', "ring 1 needs a list of net names for gates"),
    (RING + 'gates = [" INP"]\n', "ring 1 needs a list of net names for gates"),
    (RING + 'gates = ["INP", "INP"]\n', "ring 1 repeats a net in gates"),
    ('[[ring]]\ncell = "guard_ring_present"\ndevices = "mim"\nring = "p+"\ngates = ["TOP"]\n',
     "ring 1 picks MIM units by gates, which they do not have"),
    (RING + 'gates = ["INP", "INN"]\n\n' + RING + 'gates = ["INN", "INP"]\n',
     "ring 2 repeats ring 1, guard_ring_present nfet in p+"),
    ('[ring]\ncell = "guard_ring_present"\ndevices = "nfet"\nring = "p+"\n', "ring is not a list of [[ring]] tables"),
    ('[[guard]]\ncell = "guard_ring_present"\n', "unknown keys guard"),
    ("", "lists no [[array]] or [[ring]] tables"),
    ("# rings to come\n", "lists no [[array]] or [[ring]] tables"),
    (b"\xff\xfe\x00garbled", "cannot read"),
])
def test_garbled_obligations_fail(tmp_path, capsys, text, message):
    print(f"guard ring: reading obligations {text[:32]!r}")
    path = tmp_path / "obligations.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    code, lines = check(capsys, path, layouts(tmp_path))
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("midac: check-layout FAIL: ")
    assert message in lines[0]


@pytest.mark.parametrize("devices", ["nfet", "pfet", "mim"])
def test_obligations_accept_every_device_kind(tmp_path, devices):
    print(f"guard ring: reading a ring table of {devices}")
    path = write(tmp_path, ring_tables(("nokit_cell", devices, "p+")))
    listed = obligations.read(path)
    assert [(entry["cell"], entry["devices"], entry["ring"]) for entry in listed.rings] == \
        [("nokit_cell", devices, "p+")]


def draw_array(directory):
    print("guard ring: drawing an on-centroid array beside the rings")
    rows = [line.strip() for line in (CASES / "centroid_on.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    path = directory / "array_on.gds"
    cap_array.write(rows, "array_on", path)
    return path


@pytest.mark.parametrize("case, code, verdict", [
    ("guard_ring_present", 0, "PASS"),
    ("guard_ring_open", 1, "FAIL"),
    ("unreadable", 2, "FAIL"),
])
def test_arrays_and_rings_in_one_run(tmp_path, cases, capsys, case, code, verdict):
    array = draw_array(tmp_path)
    (tmp_path / "unreadable.gds").write_bytes(b"not a GDS")
    layout = tmp_path / "unreadable.gds" if case == "unreadable" else cases / f"{case}.gds"
    text = f'[[array]]\ncell = "array_on"\na = "TOP_A"\nb = "TOP_B"\nlayout = "{array}"\n\n'
    text += ring_tables((case, "nfet", "p+", str(layout)))
    returned, lines = check(capsys, write(tmp_path, text), layouts(tmp_path))
    assert returned == code
    assert len(lines) == 3
    assert lines[0].startswith("midac: centroid array_on PASS: ")
    assert lines[1].startswith(f"midac: guard ring {case} nfet in p+ {verdict}: ")
    assert lines[2].startswith(f"midac: check-layout {verdict}: 1 of 1 arrays on centroid; worst array_on, ")
    ring_part = "1 of 1 rings closed and contacted" if verdict == "PASS" else "1 of 1 rings fail"
    assert f"um apart; {ring_part}; worst {case} nfet in p+" in lines[2]


def test_distances_to_edges_and_corners_by_hand():
    print("guard ring: distances to a 4 x 1 um bar and a 1 um square")
    bar = gdstk.rectangle((0, 0), (4, 1))
    square = gdstk.rectangle((10, 0), (11, 1))
    known = [
        ((2, -0.5), 0.5),   # beside the bar's bottom edge
        ((2, 3), 2.0),      # beside its top edge
        ((-3, -4), 5.0),    # past corner (0, 0)
        ((7, 5), 5.0),      # past corner (4, 1)
        ((1, 0), 0.0),      # on the bottom edge
        ((4, 0.25), 0.0),   # on the right edge
        ((8, 0.5), 2.0),    # nearer the square than the bar
    ]
    points = numpy.array([point for point, _ in known], dtype=float)
    found = guard_ring.distances(points, [bar, square])
    assert found.tolist() == pytest.approx([distance for _, distance in known], abs=1e-9)


def gated(directory, cell, nets, ring="n+"):
    """An obligations file of one pfet group picked by the nets of its gates."""
    names = ", ".join(f'"{net}"' for net in nets)
    return write(directory, f'[[ring]]\ncell = "{cell}"\ndevices = "pfet"\ngates = [{names}]\nring = "{ring}"\n')


def test_group_picked_by_gate_net_passes(tmp_path, cases, capsys):
    print("guard ring: the ringed pfet picked by INP, traced through li1, met1 and met2")
    code, lines = check(capsys, gated(tmp_path, "guard_ring_gated_present", ["INP"]), layouts(cases))
    assert code == 0
    assert lines[0].startswith("midac: guard ring guard_ring_gated_present pfet on INP in n+ PASS: 1 pfet gate in one "
                               "closed n+ ring, hole 4.000 x 4.000 um")
    print("guard ring: every pfet of the same cell, the unringed one too")
    code, lines = run_rings(capsys, tmp_path, ("guard_ring_gated_present", "pfet", "n+"), pattern=layouts(cases))
    assert code == 1
    assert lines[0].startswith("midac: guard ring guard_ring_gated_present pfet in n+ FAIL: 1 of 2 pfet gates lies ")


def test_group_picked_by_gate_net_without_ring_fails(tmp_path, cases, capsys):
    code, lines = check(capsys, gated(tmp_path, "guard_ring_gated_absent", ["INP"]), layouts(cases))
    assert code == 1
    assert lines[0] == ("midac: guard ring guard_ring_gated_absent pfet on INP in n+ FAIL: 1 pfet gate and no n+ tap "
                        "in nwell in the cell")


def test_unringed_group_picked_by_gate_net_fails(tmp_path, cases, capsys):
    code, lines = check(capsys, gated(tmp_path, "guard_ring_gated_present", ["BIAS"]), layouts(cases))
    assert code == 1
    assert lines[0] == ("midac: guard ring guard_ring_gated_present pfet on BIAS in n+ FAIL: 1 of 1 pfet gate lies in "
                        "free space that reaches the cell's border, so the n+ ring around the group is open or absent")


@pytest.mark.parametrize("nets", [["INP", "BIAS"], ["BIAS", "INP"]])
def test_groups_of_two_nets_in_either_order(tmp_path, cases, capsys, nets):
    code, lines = check(capsys, gated(tmp_path, "guard_ring_gated_present", nets), layouts(cases))
    assert code == 1
    assert lines[0].startswith(f"midac: guard ring guard_ring_gated_present pfet on {' '.join(nets)} in n+ FAIL: 1 of 2 "
                               f"pfet gates lies in free space")


@pytest.mark.parametrize("nets, message", [
    (["INN"], "no label INN on li1 or a metal"),
    (["OTHER"], "no pfet gate of cell guard_ring_gated_present is on OTHER"),
])
def test_gate_net_without_gates_fails(tmp_path, cases, capsys, nets, message):
    code, lines = check(capsys, gated(tmp_path, "guard_ring_gated_present", nets), layouts(cases))
    assert code == 1
    assert lines[0] == f"midac: guard ring guard_ring_gated_present pfet on {nets[0]} in n+ FAIL: {message}"


def test_gate_net_broken_at_a_cut_fails(tmp_path, cases, capsys):
    print("guard ring: the ringed pfet with its met1 to met2 via removed")

    def drop_via(library, cell):
        cell.filter([(68, 44)])

    rewrite(cases / "guard_ring_gated_present.gds", "broken", tmp_path, drop_via)
    code, lines = check(capsys, gated(tmp_path, "broken", ["INP"]), str(tmp_path / "{cell}.gds"))
    assert code == 1
    assert lines[0] == "midac: guard ring broken pfet on INP in n+ FAIL: no pfet gate of cell broken is on INP"


def test_label_off_its_metal_fails(tmp_path, cases, capsys):
    print("guard ring: the INP label moved off its met2")

    def move_label(library, cell):
        for text in cell.labels:
            if text.text == "INP":
                text.origin = (30.0, 30.0)

    rewrite(cases / "guard_ring_gated_present.gds", "stray", tmp_path, move_label)
    code, lines = check(capsys, gated(tmp_path, "stray", ["INP"]), str(tmp_path / "{cell}.gds"))
    assert code == 1
    assert lines[0] == ("midac: guard ring stray pfet on INP in n+ FAIL: label INP at (30.000, 30.000) um lies on no "
                        "met2 shape")
