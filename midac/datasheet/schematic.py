"""Hand-written schematics."""

import re
from pathlib import Path

from midac.analysis.figures import text_of
from midac.datasheet.error import DatasheetError

RESISTOR_WIDTH = re.compile(r"_(\d+p\d+)$")


def read_schematic(root, cell):
    """Ports and groups of like devices of a hand-written schematic: transistors, capacitors, resistors, and
    instances of other cells."""
    path = Path(root) / f"cells/{cell}.spice"
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    ports, groups = None, {}
    for line in text_of(path, DatasheetError).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            terminals = [word for word in words[1:] if "=" not in word]
            model = terminals[-1] if terminals else ""
            if not sizes and (Path(root) / f"cells/{model}.spice").is_file():
                key = ("instance", model, " ".join(terminals[:-1]), False, "", "")
            elif len(terminals) == 4 and "__res_" in model:
                if set(sizes) != {"l"}:
                    raise DatasheetError(f"{path}: {words[0]} needs L alone; its width is the model's")
                width = RESISTOR_WIDTH.search(model)
                if not width:
                    raise DatasheetError(f"{path}: {words[0]}'s model {model} names no width")
                key = ("resistor", model, f"{terminals[0]} {terminals[1]}", False,
                       width.group(1).replace("p", "."), sizes["l"])
            elif set(sizes) != {"w", "l"}:
                raise DatasheetError(f"{path}: {words[0]} needs W and L")
            elif len(terminals) == 5 and "fet" in terminals[4]:
                # A transistor is a dummy when its channel is shorted or its gate sits on its bulk, which holds it off
                drain, gate, source, bulk, model = terminals
                key = ("transistor", model, gate, drain == source or gate == bulk, sizes["w"], sizes["l"])
            elif len(terminals) == 3 and "cap" in terminals[2]:
                top, bottom, model = terminals
                key = ("capacitor", model, top, top == bottom, sizes["w"], sizes["l"])
            else:
                raise DatasheetError(f"{path}: cannot read '{line}'")
            groups.setdefault(key, []).append(words[0])
    if ports is None or not groups:
        raise DatasheetError(f"{path} holds no subcircuit with devices")
    return ports, [{"kind": kind, "model": model, "net": net, "dummy": dummy, "w": width, "l": length,
                    "names": names}
                   for (kind, model, net, dummy, width, length), names in groups.items()]
