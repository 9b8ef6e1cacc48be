"""Multi-finger MOSFET rows."""

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from midac import tech
from midac.shapes import Box, LayoutError, check_size, cut_array, rect, snap

# Device kinds: polarity and threshold implant
KINDS = {
    "nfet_01v8": {"polarity": "n", "lvt": False},
    "pfet_01v8": {"polarity": "p", "lvt": False},
    "nfet_01v8_lvt": {"polarity": "n", "lvt": True},
    "pfet_01v8_lvt": {"polarity": "p", "lvt": True},
}

MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"

# Diffusion beyond the outer gates, and between gates
END = 0.29
BETWEEN = 0.28

# Poly bar: gap to the diffusion, height, and the pad's centre beyond the outer terminal's edge
BAR_GAP = 0.35
BAR_HEIGHT = 0.27
PAD_OFFSET = 0.3

# Widths of the metal stubs, and of the gate pad's li1, 10 nm over the least so that it keeps li1's least area
STRAP = 0.26
PAD_METAL = 0.29
PAD_LI = snap(tech.CUTS["licon"]["size"] + 2 * (tech.LI_ENCLOSES_CONTACT + 0.01))

# Least length of a tied gate: its contact with poly's enclosure on both sides
TIED_LEAST_LENGTH = 0.27

# Tolerance of the kit's bin edges, um
BIN_SLACK = 1e-4


@functools.lru_cache(maxsize=None)
def model_bins(kind):
    """The (lmin, lmax, wmin, wmax) bins of a device in the kit's model file, in um."""
    if kind not in KINDS:
        raise LayoutError(f"unknown device {kind!r}; the generator draws {', '.join(KINDS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's MOSFET models cannot be read")
    path = Path(root) / MODELS
    if not path.is_file():
        raise LayoutError(f"the kit has no MOSFET models at {path}")
    text = path.read_text()
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{kind}\s.*?^\.ends", text, re.M | re.S)
    if not body:
        raise LayoutError(f"{path} has no subcircuit sky130_fd_pr__{kind}")
    model = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body[0], re.M)
    if not model:
        raise LayoutError(f"{path}: sky130_fd_pr__{kind} names no model")
    bins = []
    for block in re.finditer(rf"^\.model\s+{re.escape(model[1])}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.M):
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", block[1])
            if not found:
                raise LayoutError(f"{path}: a bin of {model[1]} has no {key}")
            values[key] = float(found[1]) * 1e6
        bins.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not bins:
        raise LayoutError(f"{path} has no bins of {model[1]}")
    return tuple(bins)


def check_model(kind, width, length):
    """Refuse a finger that no bin of the kit's model holds."""
    for lmin, lmax, wmin, wmax in model_bins(kind):
        if lmin - BIN_SLACK <= length <= lmax + BIN_SLACK and wmin - BIN_SLACK <= width <= wmax + BIN_SLACK:
            return
    shortest = min(bin[0] for bin in model_bins(kind))
    narrowest = min(bin[2] for bin in model_bins(kind))
    raise LayoutError(f"the kit has no model of {kind} with W = {width} um and L = {length} um per finger "
                      f"(its least L is {shortest:.3g} um and least W {narrowest:.3g} um)")


@dataclass
class Stub:
    """A metal end that the row leaves for routing: a net and its met1 box."""

    net: str
    box: Box


class Row:
    """One diffusion strip of fingers, gates between terminals, drawn with the channel side up.

    terminals holds a net for each diffusion region, gates a net for each gate between them. Nets in
    internal are contacted but get no metal stub. Gates of one net are joined by a poly bar on one side,
    the net upper's (by default the first gate net's) above the diffusion, the other's below. With
    full_bars, each bar runs the whole length of the row, so that every terminal's strap meets the
    same poly whichever net the bar carries. A gate of a net in tied, such as an end dummy's, has a
    pad of its own on a side where no bar passes it.
    """

    def __init__(self, kind, width, length, terminals, gates, internal=(), upper=None, tied=(), full_bars=False,
                 drawn_length=None, pad_offset=PAD_OFFSET):
        if kind not in KINDS:
            raise LayoutError(f"unknown device {kind!r}; the generator draws {', '.join(KINDS)}")
        self.kind, self.polarity, self.lvt = kind, KINDS[kind]["polarity"], KINDS[kind]["lvt"]
        self.width = check_size("finger width", width, tech.MIN_WIDTH["diff"])
        self.length = check_size("gate length", length, tech.MIN_WIDTH["poly"])
        check_model(kind, self.width, self.length)
        if not gates or len(terminals) != len(gates) + 1:
            raise LayoutError(f"a row needs one terminal more than its {len(gates)} gates, not {len(terminals)}")
        self.terminals, self.gates, self.internal = list(terminals), list(gates), set(internal)
        self.tied = set(tied)
        self.full_bars, self.pad_offset = full_bars, pad_offset
        nets = list(dict.fromkeys(gate for gate in gates if gate not in self.tied))
        if len(nets) > 2:
            raise LayoutError(f"a row joins at most two gate nets, one on each side, not {', '.join(nets)}")
        if upper is not None:
            if upper not in nets:
                raise LayoutError(f"the upper gate net {upper} is not a gate of the row")
            nets.remove(upper)
            nets.insert(0, upper)
        self.sides = {net: side for net, side in zip(nets, ("up", "down"))}
        # Pad the diffusion around each gate to the pitch of a longer gate, so that rows of two lengths line up
        drawn = self.length if drawn_length is None else drawn_length
        if drawn < self.length - 1e-9:
            raise LayoutError(f"a row is drawn at the pitch of {drawn:g} um gates, which is under its length of "
                              f"{self.length:g} um")
        self.end, self.between = snap(END + (drawn - self.length) / 2), snap(BETWEEN + drawn - self.length)
        self.pitch = snap(self.length + self.between)
        self.right = snap(2 * self.end + len(gates) * self.length + (len(gates) - 1) * self.between)
        self.tied_sides = {index: self.free_side(index) for index, gate in enumerate(gates) if gate in self.tied}
        if self.tied_sides and self.length < TIED_LEAST_LENGTH - 1e-9:
            raise LayoutError(f"a tied gate holds its own contact, so it needs L of {TIED_LEAST_LENGTH} um or more, "
                              f"not {self.length:g} um")

    def free_side(self, index):
        """The side of a tied gate where no bar passes it: below first, else above."""
        bars = {side: [place for place, gate in enumerate(self.gates) if self.sides.get(gate) == side]
                for side in ("up", "down")}
        if not bars["down"] or index < bars["down"][0]:
            return "down"
        if not bars["up"] or index > bars["up"][-1]:
            return "up"
        raise LayoutError(f"the tied gate {index} of the row has a bar passing it on both sides")

    def gate_left(self, index):
        return snap(self.end + index * self.pitch)

    def terminal_centre(self, index):
        if index == 0:
            return snap(tech.DIFF_ENCLOSES_CONTACT + tech.CUTS["licon"]["size"] / 2)
        if index == len(self.gates):
            return snap(self.right - tech.DIFF_ENCLOSES_CONTACT - tech.CUTS["licon"]["size"] / 2)
        return snap(self.gate_left(index - 1) + self.length + self.between / 2)

    def bar_box(self, side):
        if side == "up":
            return Box(0, self.width + BAR_GAP, 1, self.width + BAR_GAP + BAR_HEIGHT)
        return Box(0, -BAR_GAP - BAR_HEIGHT, 1, -BAR_GAP)

    def pad_centre(self, side):
        """Gate pads: the upper bar's beyond the left end, the lower bar's beyond the right end."""
        bar = self.bar_box(side)
        x = -self.pad_offset if side == "up" else self.right + self.pad_offset
        return snap(x), snap(bar.centre[1])

    def extent(self):
        """Bounding box of diffusion, poly and pads."""
        sides = set(self.sides.values()) | set(self.tied_sides.values())
        top = self.bar_box("up").top if "up" in sides else self.width + tech.POLY_ENDCAP
        bottom = self.bar_box("down").bottom if "down" in sides else -tech.POLY_ENDCAP
        half_pad = max(PAD_METAL, PAD_LI) / 2
        left = -self.pad_offset - half_pad if "up" in sides else 0
        right = self.right + self.pad_offset + half_pad if "down" in sides else self.right
        return Box(left, bottom, right, top)

    def draw(self, cell):
        """Draw the row at the origin; returns its metal stubs."""
        width, length = self.width, self.length
        contact = tech.CUTS["licon"]["size"]
        rect(cell, "diff", Box(0, 0, self.right, width))
        implant = "nsdm" if self.polarity == "n" else "psdm"
        rect(cell, implant, Box(0, 0, self.right, width).grown(tech.IMPLANT_ENCLOSES_DIFF))
        if self.lvt:
            rect(cell, "lvtn", Box(0, 0, self.right, width).grown(tech.LVTN_ENCLOSES_GATE))
        stubs = []

        # Terminals: contacts, li1 strip, mcon and met1 strap
        for index, net in enumerate(self.terminals):
            x = self.terminal_centre(index)
            cuts = cut_array(cell, "licon", Box(x - contact / 2, tech.DIFF_ENCLOSES_CONTACT,
                                                 x + contact / 2, width - tech.DIFF_ENCLOSES_CONTACT))
            strip = Box(cuts.left, cuts.bottom - tech.LI_ENCLOSES_CONTACT, cuts.right, cuts.top + tech.LI_ENCLOSES_CONTACT)
            if strip.width * strip.height < tech.LI_MIN_AREA + 1e-9:
                strip = Box(strip.left, strip.bottom - 0.01, strip.right, strip.top + 0.01)
            rect(cell, "li1", strip)
            if net in self.internal:
                continue
            mcons = cut_array(cell, "mcon", strip)
            strap = Box(x - STRAP / 2, mcons.bottom - tech.MET1_ENCLOSES_MCON, x + STRAP / 2, mcons.top + tech.MET1_ENCLOSES_MCON)
            rect(cell, "met1", strap)
            stubs.append(Stub(net, strap))

        # Gates, poly bars and pads
        for side in sorted(set(self.sides.values())):
            net = next(net for net, chosen in self.sides.items() if chosen == side)
            indexes = [index for index, gate in enumerate(self.gates) if gate == net]
            bar = self.bar_box(side)
            x, y = self.pad_centre(side)
            pad_half = contact / 2 + tech.LI_ENCLOSES_CONTACT
            if side == "up":
                left, right = x - pad_half, (self.right if self.full_bars else self.gate_left(indexes[-1]) + length)
            else:
                left, right = (0 if self.full_bars else self.gate_left(indexes[0])), x + pad_half
            rect(cell, "poly", Box(left, bar.bottom, right, bar.top))
            for index in indexes:
                gate_x = self.gate_left(index)
                if side == "up":
                    rect(cell, "poly", Box(gate_x, -tech.POLY_ENDCAP, gate_x + length, bar.top))
                else:
                    rect(cell, "poly", Box(gate_x, bar.bottom, gate_x + length, width + tech.POLY_ENDCAP))
            stubs.append(Stub(net, self.draw_pad(cell, x, y)))

        # Tied gates, each reaching its own pad at the height of the free side's bar
        for index, side in sorted(self.tied_sides.items()):
            bar = self.bar_box(side)
            gate_x = self.gate_left(index)
            if side == "up":
                rect(cell, "poly", Box(gate_x, -tech.POLY_ENDCAP, gate_x + length, bar.top))
            else:
                rect(cell, "poly", Box(gate_x, bar.bottom, gate_x + length, width + tech.POLY_ENDCAP))
            pad = self.draw_pad(cell, snap(gate_x + length / 2), snap(bar.centre[1]))
            stubs.append(Stub(self.gates[index], pad))
        return stubs

    @staticmethod
    def draw_pad(cell, x, y):
        """Poly contact with npc, li1, mcon and a met1 pad; returns the pad."""
        contact = tech.CUTS["licon"]["size"]
        cut_array(cell, "licon", Box.centred(x, y, contact, contact))
        rect(cell, "npc", Box.centred(x, y, contact, contact).grown(tech.NPC_ENCLOSES_CONTACT))
        rect(cell, "li1", Box.centred(x, y, PAD_LI, contact))
        cut_array(cell, "mcon", Box.centred(x, y, contact, contact))
        return rect(cell, "met1", Box.centred(x, y, PAD_METAL, PAD_METAL))


def transistor(kind, width, length, fingers=1, dummies=0, bulk="B", names=("D", "G", "S")):
    """A row of one device: fingers sharing diffusion, source at both ends for an even count, and
    dummy fingers at each end with gate and outer diffusion on the bulk net."""
    drain, gate, source = names
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"a device needs a whole number of fingers, not {fingers!r}")
    if not isinstance(dummies, int) or dummies < 0:
        raise LayoutError(f"dummy fingers must be a whole number, not {dummies!r}")
    terminals = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    gates = [gate] * fingers
    if dummies:
        terminals = [bulk] * dummies + terminals + [bulk] * dummies
        gates = [bulk] * dummies + gates + [bulk] * dummies
    return Row(kind, width, length, terminals, gates)
