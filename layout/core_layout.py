import argparse
import pathlib

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

PINS = {
    "li": ((67, 16), (67, 5)),
    "met1": ((68, 16), (68, 5)),
    "met2": ((69, 16), (69, 5)),
    "met3": ((70, 16), (70, 5)),
    "met4": ((71, 16), (71, 5)),
}

# cut sizes, spacings and the metal around them
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
ENCLOSURE = {
    "via1": (("met1", 0.055, 0.085), ("met2", 0.055, 0.085)),
    "via2": (("met2", 0.04, 0.085), ("met3", 0.065, 0.065)),
    "via3": (("met3", 0.06, 0.09), ("met4", 0.065, 0.065)),
}

DEVICES = {
    "nfet": {"implant": "nsdm", "lvt": False},
    "nfet_lvt": {"implant": "nsdm", "lvt": True},
    "pfet": {"implant": "psdm", "lvt": False},
    "pfet_lvt": {"implant": "psdm", "lvt": True},
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, spread evenly."""
    length = stop - start
    count = max(1, int((length - size) // (size + space)) + 1)
    if count == 1:
        return [snap((start + stop) / 2)]
    pitch = (length - size) / (count - 1)
    return [snap(start + size / 2 + index * pitch) for index in range(count)]


def cut_array(cell, cut, x0, y0, x1, y1):
    """Cuts of one kind filling a box that already holds the layers' enclosures."""
    size, space = CUTS[cut]
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, cut, x0, y0, x1, y1):
    """A via array with its two metals, where x0..x1 by y0..y1 is the box of the cuts."""
    cut_array(cell, cut, x0, y0, x1, y1)
    for metal, side, end in ENCLOSURE[cut]:
        if x1 - x0 >= y1 - y0:
            rect(cell, metal, x0 - end, y0 - side, x1 + end, y1 + side)
        else:
            rect(cell, metal, x0 - side, y0 - end, x1 + side, y1 + end)


def via_stack(cell, x, y, bottom, top, width=0.3, height=0.3):
    """Vias from one metal up to another, centred on a point."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": "via1", "met2": "via2", "met3": "via3"}
    for metal in order[order.index(bottom):order.index(top)]:
        cut = cuts[metal]
        size = CUTS[cut][0]
        half_x = max(width / 2 - 0.09, size / 2)
        half_y = max(height / 2 - 0.09, size / 2)
        via(cell, cut, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, layer, name, x0, y0, x1, y1):
    """A port: its metal, the pin shape and the text in the cell's top."""
    x0, y0, x1, y1 = rect(cell, layer, x0, y0, x1, y1)
    pin, text = PINS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin[0], datatype=pin[1]))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text[0], texttype=text[1]))


class Transistor:
    """One row of gate fingers over one diffusion, its columns taken to met1 and its gates to poly, li and met1 bars.

    Columns are numbered from the left, 0 to fingers. gates lists, for each finger, where its gate is contacted:
    "both", "top" or "bottom". Fingers contacted on the same side share a bar only where they are neighbours.
    """

    def __init__(self, cell, kind, x, y, width, length, fingers, gates="both"):
        self.cell = cell
        self.kind = kind
        self.device = DEVICES[kind]
        self.width = width
        self.length = length
        self.fingers = fingers
        self.gates = [gates] * fingers if isinstance(gates, str) else list(gates)
        self.space = 0.29
        self.pitch = snap(length + self.space)
        self.x = snap(x)
        self.y = snap(y)
        self.bottom = self.y
        self.top = snap(self.y + width)
        self.left = self.x
        self.right = snap(self.x + self.space + fingers * self.pitch)
        self.draw()

    def column_x(self, column):
        return snap(self.x + self.space / 2 + column * self.pitch)

    def gate_edges(self, finger):
        left = snap(self.x + self.space + finger * self.pitch)
        return left, snap(left + self.length)

    def draw(self):
        cell = self.cell
        rect(cell, "diff", self.left, self.bottom, self.right, self.top)
        implant = self.device["implant"]
        rect(cell, implant, self.left - 0.125, self.bottom - 0.125, self.right + 0.125, self.top + 0.125)
        if self.device["lvt"]:
            first = self.gate_edges(0)[0]
            last = self.gate_edges(self.fingers - 1)[1]
            rect(cell, "lvtn", first - 0.18, self.bottom - 0.18, last + 0.18, self.top + 0.18)

        # source and drain columns
        for column in range(self.fingers + 1):
            center = self.column_x(column)
            rect(cell, "li", center - 0.085, self.bottom + 0.06 - 0.08, center + 0.085, self.top - 0.06 + 0.08)
            cut_array(cell, "licon", center - 0.085, self.bottom + 0.06, center + 0.085, self.top - 0.06)
            rect(cell, "met1", center - 0.13, self.bottom + 0.0, center + 0.13, self.top - 0.0)
            cut_array(cell, "mcon", center - 0.085, self.bottom + 0.06, center + 0.085, self.top - 0.06)

        # gates and their bars
        for finger in range(self.fingers):
            left, right = self.gate_edges(finger)
            low = self.bottom - 0.13 if self.gates[finger] == "top" else self.bottom - 0.485
            high = self.top + 0.13 if self.gates[finger] == "bottom" else self.top + 0.485
            rect(cell, "poly", left, low, right, high)
        for side in ("top", "bottom"):
            for first, last in self.runs(side):
                self.gate_bar(side, first, last)

    def runs(self, side):
        """Neighbouring fingers contacted on one side, as (first, last) pairs."""
        runs = []
        for finger in range(self.fingers):
            if self.gates[finger] in (side, "both"):
                if runs and runs[-1][1] == finger - 1:
                    runs[-1] = (runs[-1][0], finger)
                else:
                    runs.append((finger, finger))
        return runs

    def bar_y(self, side):
        """Bottom and top of the li and met1 gate bar on one side."""
        if side == "top":
            return snap(self.top + 0.235), snap(self.top + 0.405)
        return snap(self.bottom - 0.405), snap(self.bottom - 0.235)

    def gate_bar(self, side, first, last):
        cell = self.cell
        low, high = self.bar_y(side)
        left = self.gate_edges(first)[0]
        right = self.gate_edges(last)[1]

        # the bar must hold a 0.17 cut with 0.08 of poly at its ends
        if right - left < 0.33:
            middle = (left + right) / 2
            left, right = middle - 0.165, middle + 0.165
        rect(cell, "poly", left, low - 0.08, right, high + 0.08)
        rect(cell, "npc", left - 0.1 + 0.08, low - 0.1, right + 0.1 - 0.08, high + 0.1)
        rect(cell, "li", left, low, right, high)
        cut_array(cell, "licon", left + 0.08, low, right - 0.08, high)
        cut_array(cell, "mcon", left + 0.08, low, right - 0.08, high)
        rect(cell, "met1", left - 0.03, low - 0.03, right + 0.03, high + 0.03)

    def gate_pad(self, side, finger):
        """The met1 of the gate bar over one finger, for a via up."""
        low, high = self.bar_y(side)
        left, right = self.gate_edges(finger)
        return left, snap(low - 0.03), right, snap(high + 0.03)

    def wire(self, nets, spines, repeats=2, span=None):
        """Join the columns of each net with met2 straps across the row, taken to a met3 spine at x = spines[net].

        nets names the net of each column, None for a column left unstrapped. The straps take turns up the row,
        repeats times for each net. Columns of a net with no spine are left to the caller. Every strap reaches at
        least from span[0] to span[1]. Returns the lowest and highest strap of each net.
        """
        cell = self.cell
        order = [net for net in dict.fromkeys(nets) if net is not None and net in spines]
        count = len(order) * repeats
        pitch = (self.width - 0.7) / max(count - 1, 1)
        if count > 1 and pitch < 0.44:
            raise ValueError(f"{count} straps do not fit a {self.width} um finger")
        reach = {}
        for index in range(count):
            net = order[index % len(order)]
            y = snap(self.bottom + 0.35 + index * pitch) if count > 1 else snap((self.bottom + self.top) / 2)
            centers = [self.column_x(column) for column, name in enumerate(nets) if name == net]
            spine = spines[net]
            ends = centers + [spine] + list(span or [])
            rect(cell, "met2", min(ends) - 0.13, y - 0.15, max(ends) + 0.13, y + 0.15)
            for center in centers:
                via(cell, "via1", center - 0.075, y - 0.075, center + 0.075, y + 0.075)
            via(cell, "via2", spine - 0.1, y - 0.1, spine + 0.1, y + 0.1)
            low, high = reach.get(net, (y, y))
            reach[net] = (min(low, y), max(high, y))
        return reach

    def gate_to(self, side, x, layer="met3"):
        """Carry the met1 gate bar on one side out to x and up to a spine there."""
        low, high = self.bar_y(side)
        runs = self.runs(side)
        edge = self.gate_edges(runs[0][0])[1] if x < self.left else self.gate_edges(runs[-1][1])[0]
        rect(self.cell, "met1", min(edge, x - 0.2), low - 0.03, max(edge, x + 0.2), high + 0.03)
        middle = snap((low + high) / 2)
        via_stack(self.cell, x, middle, "met1", layer, width=0.4, height=0.34)
        return middle


def tap(cell, kind, x0, y0, x1, y1):
    """A substrate (p) or well (n) tap strip taken up to met1."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "met1", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        cut_array(cell, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
        cut_array(cell, "mcon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
    else:
        cut_array(cell, "licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)
        cut_array(cell, "mcon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)


def resistor(cell, x, y, width, length):
    """A vertical res_high_po with its body from y to y + length, centred on x.

    Each head is 2.08 long with slot contacts 0.19 wide, as the kit's own resistor cells draw them.
    Returns the met1 of the bottom and top heads. The caller draws rpm, psdm and npc over the whole group.
    """
    half = width / 2
    rect(cell, "poly", x - half, y - 2.08, x + half, y + length + 2.08)
    rect(cell, "polyres", x - half, y, x + half, y + length)
    slots = max(1, int((width - 0.19 - 0.16) // 0.71) + 1)
    pitch = 0.71
    heads = []
    for start in (y - 2.0, y + length):
        for index in range(slots):
            center = x + (index - (slots - 1) / 2) * pitch
            rect(cell, "licon", center - 0.095, start, center + 0.095, start + 2.0)
        rect(cell, "li", x - half, start - 0.08, x + half, start + 2.08)
        cut_array(cell, "mcon", x - half + 0.05, start + 0.01, x + half - 0.05, start + 1.99)
        heads.append(rect(cell, "met1", x - half + 0.05 - 0.03, start - 0.055, x + half - 0.05 + 0.03, start + 2.055))
    return heads


def resistor_implants(cell, x0, y0, x1, y1):
    """rpm, psdm and npc over a group of resistors whose poly spans x0..x1 by y0..y1."""
    rect(cell, "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(cell, x, y, width, length):
    """A cap_mim_m3_1 with its capm from (x, y), top plate on met4 and the bottom plate's met4 contact at its right.

    Returns the met4 of the top plate and of the bottom plate's contact.
    """
    rect(cell, "capm", x, y, x + width, y + length)
    rect(cell, "met3", x - 0.2, y - 0.2, x + width + 1.86, y + length + 0.2)
    top = rect(cell, "met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    cut_array(cell, "via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)
    bottom = rect(cell, "met4", x + width + 1.16, y, x + width + 1.64, y + length)
    cut_array(cell, "via3", x + width + 1.3, y + 0.1, x + width + 1.5, y + length - 0.1)
    return top, bottom


def spine(cell, x, y0, y1, layer="met3", width=0.4):
    """A vertical wire centred on x."""
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = pathlib.Path(folder) / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path


def main():
    parser = argparse.ArgumentParser(description="draw the core's leaf cells")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    chosen = arguments.cells or list(CELLS)
    for name in chosen:
        print(write(CELLS[name](), arguments.out))


def replica():
    cell = gdstk.Cell("ravdrive_replica")

    # nmos diode, three driver fingers
    nmos = Transistor(cell, "nfet_lvt", 0, 0, 26, 0.25, 3)
    vss_x = nmos.left - 1.2
    vm_x = nmos.right + 1.2
    nmos.wire(["vss", "vm", "vss", "vm"], {"vss": vss_x, "vm": vm_x}, repeats=3)
    nmos.gate_to("top", vm_x)
    nmos.gate_to("bottom", vm_x)
    for y in (nmos.bottom - 0.85, nmos.top + 0.85):
        tap(cell, "p", vss_x - 0.2, y - 0.17, nmos.right, y + 0.17)
        via_stack(cell, vss_x, y, "met1", "met3", width=0.4, height=0.34)

    # pmos source, one finger
    pmos = Transistor(cell, "pfet", vm_x + 1.5, 1, 24, 0.35, 1)
    vdd_x = pmos.right + 1.2
    vbp_x = vdd_x + 1.2
    pmos.wire(["vm", "vdd"], {"vm": vm_x, "vdd": vdd_x}, repeats=3)
    pmos.gate_to("top", vbp_x)
    for y in (pmos.bottom - 0.85, pmos.top + 0.85):
        tap(cell, "n", pmos.left, y - 0.17, vdd_x + 0.2, y + 0.17)
        via_stack(cell, vdd_x, y, "met1", "met3", width=0.4, height=0.34)
    rect(cell, "nwell", pmos.left - 0.5, pmos.bottom - 1.3, vdd_x + 0.6, pmos.top + 1.3)

    # spines and ports
    low = nmos.bottom - 1.1
    high = nmos.top + 1.1
    label(cell, "met3", "vss", vss_x - 0.2, low, vss_x + 0.2, high)
    label(cell, "met3", "vm", vm_x - 0.2, low + 0.5, vm_x + 0.2, high)
    label(cell, "met3", "vdd", vdd_x - 0.2, low, vdd_x + 0.2, high)
    label(cell, "met3", "vbp", vbp_x - 0.2, pmos.top, vbp_x + 0.2, high)
    return cell


def lpf():
    cell = gdstk.Cell("ravdrive_lpf")
    width = 0.35

    # first section capacitor over the sense legs
    first_x, first_y, first_side = 0.2, 27.4, 7.07
    first_top, _ = mim(cell, first_x, first_y, first_side, first_side)
    first_right = first_x + first_side + 1.86
    center = snap(first_x + first_side / 2)

    # sense legs, rf at the bottom edge, the two halves mirrored about the center
    sense_y, sense_length = 3.0, 19.6
    columns = {"p1": center - 2, "p2": center - 1, "n2": center + 1, "n1": center + 2}
    heads = {name: resistor(cell, x, sense_y, width, sense_length) for name, x in columns.items()}
    resistor_implants(cell, columns["p1"] - width / 2, sense_y - 2.08, columns["n1"] + width / 2,
                      sense_y + sense_length + 2.08)
    for left, right in (("p1", "p2"), ("n2", "n1")):
        top_left, top_right = heads[left][1], heads[right][1]
        rect(cell, "met1", top_left[0], top_left[1], top_right[2], top_right[3])
    for name, port in (("p1", "rf_p"), ("n1", "rf_n")):
        x = columns[name]
        bottom = heads[name][0]
        via_stack(cell, x, (bottom[1] + bottom[3]) / 2, "met1", "met3", width=0.3, height=1.6)
        label(cell, "met3", port, x - 0.2, 0, x + 0.2, bottom[3])

    # sense node up the middle to the first capacitor
    joint = heads["p2"][0], heads["n2"][0]
    rect(cell, "met1", joint[0][0], joint[0][1], joint[1][2], joint[1][3])
    turn_y = first_y - 1.7
    rect(cell, "met1", center - 0.15, joint[0][1], center + 0.15, turn_y + 0.2)
    via_stack(cell, center, turn_y, "met1", "met4", width=0.4, height=0.4)
    rect(cell, "met3", center - 0.3, turn_y - 0.3, center + 0.3, turn_y + 0.2)
    rect(cell, "met4", center - 0.2, turn_y - 0.2, center + 0.2, first_top[1] + 0.4)

    # series resistor in pieces, entering at the top left and leaving at the top right
    pieces, pitch = 16, 0.8
    piece_length = 480 / pieces
    chain_x, chain_y = snap(first_right + 1.37), 2.5
    chain = [resistor(cell, chain_x + index * pitch, chain_y, width, piece_length) for index in range(pieces)]
    resistor_implants(cell, chain_x - width / 2, chain_y - 2.08, chain_x + (pieces - 1) * pitch + width / 2,
                      chain_y + piece_length + 2.08)
    for index in range(pieces - 1):
        end = 0 if index % 2 == 0 else 1
        left, right = chain[index][end], chain[index + 1][end]
        rect(cell, "met1", left[0], left[1], right[2], right[3])

    # sense node into the chain
    entry = chain[0][1]
    bend_x = chain_x - 0.9
    entry_y = snap((entry[1] + entry[3]) / 2)
    rect(cell, "met1", center, turn_y - 0.2, bend_x + 0.15, turn_y + 0.2)
    rect(cell, "met1", bend_x - 0.15, turn_y - 0.2, bend_x + 0.15, entry_y + 0.2)
    rect(cell, "met1", bend_x - 0.15, entry_y - 0.2, entry[2], entry_y + 0.2)

    # hold capacitor, its met3 1.34 clear of the lpf via
    lpf_x = chain_x + (pieces - 1) * pitch
    hold_x, hold_y, hold_side = snap(lpf_x + 1.9), 0.2, 44.72
    hold_top, _ = mim(cell, hold_x, hold_y, hold_side, hold_side)
    top_edge = snap(hold_y + hold_side + 0.2)

    # bottom plates joined in met3
    rail_y = first_y + 0.6
    rect(cell, "met3", first_right, rail_y, hold_x - 0.2, rail_y + 1.0)

    # precharge switch above the chain
    switch_x, switch_y = snap(lpf_x - 7.5), snap(chain[-1][1][3] + 2.945)
    nmos = Transistor(cell, "nfet_lvt", switch_x + 1.2, switch_y, 6, 0.15, 1, gates="top")
    pmos = Transistor(cell, "pfet_lvt", switch_x + 3.0, switch_y, 6, 0.35, 1, gates="top")
    tap_top = nmos.top - 0.3
    tap(cell, "p", switch_x, switch_y, switch_x + 0.34, tap_top)
    tap(cell, "n", switch_x + 4.8, switch_y, switch_x + 5.14, tap_top)
    rect(cell, "nwell", pmos.left - 0.5, switch_y - 0.5, switch_x + 5.64, pmos.top + 0.8)

    # switch sources to vm
    strap_y = snap((nmos.bottom + nmos.top) / 2)
    sources = nmos.column_x(0), pmos.column_x(1)
    rect(cell, "met2", sources[0] - 0.13, strap_y - 0.15, sources[1] + 0.13, strap_y + 0.15)
    for x in sources:
        via(cell, "via1", x - 0.075, strap_y - 0.075, x + 0.075, strap_y + 0.075)
    vm_x = snap((nmos.right + pmos.left) / 2)
    via(cell, "via2", vm_x - 0.1, strap_y - 0.1, vm_x + 0.1, strap_y + 0.1)

    # switch drains, chain end and hold plate on lpf
    lpf_y = switch_y - 1.3
    drains = nmos.column_x(1), pmos.column_x(0)
    for x in drains:
        rect(cell, "met1", x - 0.13, lpf_y - 0.2, x + 0.13, switch_y)
    rect(cell, "met1", drains[0] - 0.13, lpf_y - 0.2, lpf_x + 0.155, lpf_y + 0.2)
    exit_head = chain[-1][1]
    rect(cell, "met1", exit_head[0], exit_head[3] - 0.1, exit_head[2], lpf_y + 0.2)
    via_stack(cell, lpf_x, lpf_y, "met1", "met4", width=0.4, height=0.4)
    rect(cell, "met4", lpf_x - 0.2, lpf_y - 0.2, hold_top[0] + 0.6, lpf_y + 0.2)

    # ports along the top edge
    vss_x, vdd_x = switch_x + 0.17, switch_x + 4.97
    precharge_x, prechargeb_x = switch_x - 0.7, switch_x + 6.2
    via_stack(cell, vss_x, switch_y + 1.0, "met1", "met3", width=0.34, height=1.0)
    via_stack(cell, vdd_x, switch_y + 1.0, "met1", "met3", width=0.34, height=1.0)
    nmos.gate_to("top", precharge_x)
    gate_y = pmos.gate_to("top", prechargeb_x)
    stub = gate_y - 0.2
    spine(cell, vss_x, rail_y, stub)
    spine(cell, vdd_x, switch_y + 0.4, stub)
    spine(cell, vm_x, strap_y - 0.2, stub)
    spine(cell, lpf_x, lpf_y - 0.2, stub)
    for name, x in (("precharge", precharge_x), ("vss", vss_x), ("vm", vm_x), ("vdd", vdd_x),
                    ("prechargeb", prechargeb_x), ("lpf", lpf_x)):
        label(cell, "met3", name, x - 0.2, stub, x + 0.2, top_edge)
    return cell


def fbamp():
    cell = gdstk.Cell("ravdrive_fbamp")
    fb_n_x, fb_p_x = -5.77, 5.77
    vdd_x, vss_x = -7.3, 7.3
    sink_x, tail_x = -4.5, 4.5
    inp_x, inn_x = -3.2, 3.2
    precharge_x, prechargeb_x = -1.2, 1.2
    ib_x = -0.645

    # sinks and loads, mirrored halves
    bottom = 0.85
    load_n = Transistor(cell, "nfet_lvt", -8.595, bottom, 8, 2, 1, gates="top")
    sink_n = Transistor(cell, "nfet", -5.515, bottom, 16, 2, 1, gates="top")
    sink_diode = Transistor(cell, "nfet", -2.435, bottom + 0.5, 15.5, 2, 2, gates="top")
    sink_p = Transistor(cell, "nfet", 2.935, bottom, 16, 2, 1, gates="top")
    load_p = Transistor(cell, "nfet_lvt", 6.015, bottom, 8, 2, 1, gates="top")
    rect(cell, "nsdm", load_n.left - 0.125, bottom - 0.125, load_p.right + 0.125, sink_n.top + 0.125)
    load_n.wire(["vss", "fb_n"], {"fb_n": fb_n_x})
    sink_n.wire(["fb_n", "vss"], {"fb_n": fb_n_x})
    sink_p.wire(["vss", "fb_p"], {"fb_p": fb_p_x})
    load_p.wire(["fb_p", "vss"], {"fb_p": fb_p_x})

    # sources down to the substrate tap
    for device, column in ((load_n, 0), (sink_n, 1), (sink_diode, 0), (sink_diode, 2), (sink_p, 0), (load_p, 1)):
        center = device.column_x(column)
        rect(cell, "met1", center - 0.13, 0, center + 0.13, device.bottom)

    # diode connections
    for device, column in ((load_n, 1), (load_p, 0), (sink_diode, 1)):
        center = device.column_x(column)
        low, high = device.bar_y("top")
        rect(cell, "met1", center - 0.13, device.top, center + 0.13, high + 0.03)
        gate = device.gate_edges(0)[1] if column else device.gate_edges(device.fingers - 1)[0]
        rect(cell, "met1", min(center, gate), low - 0.03, max(center, gate), high + 0.03)

    # sink gates
    low, high = sink_n.bar_y("top")
    rect(cell, "met1", sink_n.gate_edges(0)[0] - 0.03, low - 0.03, sink_p.gate_edges(0)[1] + 0.03, high + 0.03)
    sink_y = snap((low + high) / 2)
    via_stack(cell, sink_x, sink_y, "met1", "met3", width=0.4, height=0.4)

    # substrate taps
    substrate_y = (0, sink_n.top + 0.85)
    for y in substrate_y:
        tap(cell, "p", load_n.left, y - 0.17, load_p.right, y + 0.17)
        via_stack(cell, vss_x, y, "met1", "met3", width=0.4, height=0.34)

    # hold switches
    hold_n = Transistor(cell, "nfet_lvt", -0.365, substrate_y[1] + 0.85, 1, 0.15, 1, gates="top")
    hold_p = Transistor(cell, "pfet_lvt", -0.465, hold_n.top + 1.95, 1, 0.35, 1, gates="bottom")
    for device in (hold_n, hold_p):
        y = snap((device.bottom + device.top) / 2)
        for column, target in ((0, fb_n_x), (1, fb_p_x)):
            center = device.column_x(column)
            rect(cell, "met2", min(center, target) - 0.13, y - 0.15, max(center, target) + 0.13, y + 0.15)

            # Stand the via1 upright so that its met1 stays as narrow as the column, since a square one comes 0.12 from the other column.
            via(cell, "via1", center - 0.075, y - 0.085, center + 0.075, y + 0.085)
            via(cell, "via2", target - 0.1, y - 0.1, target + 0.1, y + 0.1)
    precharge_y = hold_n.gate_to("top", precharge_x)
    prechargeb_y = hold_p.gate_to("bottom", prechargeb_x)

    # common-centroid input pair
    pair_bottom = hold_p.top + 1.7
    order = ["dummy", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "dummy"]
    sides = {"dummy": "bottom", "inp": "top", "inn": "bottom"}
    pair = Transistor(cell, "pfet_lvt", -6.595, pair_bottom, 20, 1, 10, gates=[sides[name] for name in order])
    columns = ["tail", "tail", "fb_n", "tail", "fb_p", "tail", "fb_p", "tail", "fb_n", "tail", "tail"]
    reach = pair.wire(columns, {"tail": tail_x, "fb_n": fb_n_x, "fb_p": fb_p_x}, span=(fb_n_x, fb_p_x))

    # Carry both gate bars over fingers 1 to 8 so that inp and inn are loaded alike.
    for side, x in (("top", inp_x), ("bottom", inn_x)):
        low, high = pair.bar_y(side)
        rect(cell, "met1", pair.gate_edges(1)[0] - 0.03, low - 0.03, pair.gate_edges(8)[1] + 0.03, high + 0.03)
        via_stack(cell, x, snap((low + high) / 2), "met1", "met3", width=0.4, height=0.4)
    inp_y = snap(sum(pair.bar_y("top")) / 2)
    inn_y = snap(sum(pair.bar_y("bottom")) / 2)

    # bias mirror
    mirror_bottom = pair.top + 1.7
    mirror = Transistor(cell, "pfet", -5.95, mirror_bottom, 10, 1, 9, gates="top")
    columns = ["sink", "vdd", "tail", "vdd", "ib", "vdd", "tail", "vdd", "sink", "vdd"]
    mirror_reach = mirror.wire(columns, {"sink": sink_x, "vdd": vdd_x, "tail": tail_x, "ib": ib_x})
    low, high = mirror.bar_y("top")
    via_stack(cell, ib_x, snap((low + high) / 2), "met1", "met3", width=0.4, height=0.4)

    # Tie the dummy gates to tail, the net of their drains and sources, since LVS drops only a dummy shorted on all three.
    low, high = pair.bar_y("bottom")
    for column, finger in ((0, 0), (10, 9)):
        center = pair.column_x(column)
        gate = pair.gate_edges(finger)[column > 0]
        rect(cell, "met1", center - 0.13, low - 0.03, center + 0.13, pair.bottom)
        rect(cell, "met1", min(center, gate), low - 0.03, max(center, gate), high + 0.03)

    # well taps
    well_y = (pair.bottom - 0.85, pair.top + 0.85, mirror.top + 0.85)
    for y in well_y:
        tap(cell, "n", vdd_x - 0.2, y - 0.17, pair.right, y + 0.17)
        via_stack(cell, vdd_x, y, "met1", "met3", width=0.4, height=0.34)
    rect(cell, "nwell", vdd_x - 0.5, hold_p.bottom - 0.9, pair.right + 0.5, well_y[2] + 0.5)

    # spines and ports
    top = well_y[2] + 0.6
    low_edge = -0.6
    spine(cell, sink_x, sink_y - 0.2, mirror_reach["sink"][1] + 0.2)
    spine(cell, tail_x, reach["tail"][0] - 0.2, mirror_reach["tail"][1] + 0.2)
    label(cell, "met3", "vss", vss_x - 0.2, low_edge, vss_x + 0.2, substrate_y[1] + 0.2)

    # Run both fb spines up to the higher of their straps so that fb_p and fb_n stay equal in length.
    fb_top = max(reach["fb_n"][1], reach["fb_p"][1]) + 0.2
    label(cell, "met3", "fb_n", fb_n_x - 0.2, low_edge, fb_n_x + 0.2, fb_top)
    label(cell, "met3", "fb_p", fb_p_x - 0.2, low_edge, fb_p_x + 0.2, fb_top)
    label(cell, "met3", "precharge", precharge_x - 0.2, low_edge, precharge_x + 0.2, precharge_y + 0.2)
    label(cell, "met3", "prechargeb", prechargeb_x - 0.2, low_edge, prechargeb_x + 0.2, prechargeb_y + 0.2)
    label(cell, "met3", "inn", inn_x - 0.2, low_edge, inn_x + 0.2, inn_y + 0.2)
    label(cell, "met3", "inp", inp_x - 0.2, inp_y - 0.2, inp_x + 0.2, top)
    label(cell, "met3", "ib", ib_x - 0.2, mirror_reach["ib"][0] - 0.2, ib_x + 0.2, top)
    label(cell, "met3", "vdd", vdd_x - 0.2, well_y[0] - 0.2, vdd_x + 0.2, top)
    return cell


def driver_half(cell):
    """The positive inverter at x > 0, which the driver mirrors about x = 0 for the negative one."""

    # pmos source beside the diode
    vdd_x = 1.65
    pmos = Transistor(cell, "pfet", 2.2, 8, 23, 0.35, 4)
    gate_x = snap(sum(pmos.gate_edges(1)) / 2)
    pmos_out_x = 4.6
    pmos.wire(["vdd", "outp", "vdd", "outp", "vdd"], {"vdd": vdd_x, "outp": pmos_out_x}, repeats=4)
    low = pmos.gate_to("bottom", gate_x)
    pmos.gate_to("top", gate_x)
    spine(cell, vdd_x, -1.05, 32.05)
    tap(cell, "n", vdd_x - 0.145, -0.68, vdd_x + 0.145, 31.68)

    # load under the shunt
    nmos_out_x = 8.35
    load = Transistor(cell, "nfet_lvt", 6.0, 0, 13, 0.25, 1, gates="top")
    load.wire([None, "outp"], {"outp": nmos_out_x}, repeats=4)
    source_x = load.column_x(0)
    rect(cell, "met1", source_x - 0.13, -0.85, source_x + 0.13, load.bottom)
    bottom_head = resistor(cell, 7.0, 16.18, 2, 1.85)[0]
    resistor_implants(cell, 6.0, 14.1, 8.0, 20.11)
    bar = load.gate_pad("top", 0)
    rect(cell, "met1", bar[0], bar[1], bar[2], bottom_head[1] + 0.1)
    via_stack(cell, 7.0, 15.1, "met1", "met4", width=0.4, height=0.4)

    # the stack's own met3 is under the minimum area
    rect(cell, "met3", 6.75, 14.85, 7.25, 15.35)
    via_stack(cell, 7.0, 19.03, "met1", "met3", width=0.4, height=0.4)

    # nmos, eleven replica fingers
    nmos = Transistor(cell, "nfet_lvt", 8.7, 0, 26, 0.25, 11)
    vss_x = snap(nmos.right + 0.8)
    input_x = snap(sum(nmos.gate_edges(5)) / 2)
    nmos.wire(["outp", "vss"] * 6, {"outp": nmos_out_x, "vss": vss_x}, repeats=8)
    bottom = nmos.gate_to("bottom", input_x)
    top = nmos.gate_to("top", input_x, layer="met4")
    spine(cell, input_x, bottom - 0.2, top + 0.2, width=0.4)
    for y in (nmos.bottom - 0.85, nmos.top + 0.85):
        tap(cell, "p", 5.8, y - 0.17, vss_x + 0.2, y + 0.17)
        via_stack(cell, vss_x, y, "met1", "met3", width=0.4, height=0.34)
    spine(cell, vss_x, -2.6, nmos.top + 1.05)

    # output plate
    spine(cell, pmos_out_x, pmos.bottom + 0.15, 16.4, width=0.6)
    spine(cell, nmos_out_x, nmos.bottom + 0.15, 16.4, width=0.8)
    rect(cell, "met3", 4.1, 16.2, 9.5, 31.0)

    # bias resistor and coupling capacitor
    bias_x = 17.2
    resistor(cell, bias_x, 17.0, 1, 12)
    resistor_implants(cell, bias_x - 0.5, 14.92, bias_x + 0.5, 31.08)
    via_stack(cell, bias_x, 30.0, "met1", "met3", width=0.4, height=0.4)
    mim(cell, 1.0, 33.5, 17, 17)
    spine(cell, bias_x, 29.8, 33.4)
    spine(cell, gate_x, low - 0.2, 33.4)
    rect(cell, "met4", input_x - 0.3, top - 0.2, input_x + 0.3, 34.0)

    # bias and ground buses
    via_stack(cell, bias_x, 16.0, "met1", "met2", width=0.4, height=0.4)
    spine(cell, bias_x, -3.35, 16.2, layer="met2", width=0.3)
    rect(cell, "met2", 0, -3.35, bias_x + 0.15, -3.05)
    rect(cell, "met2", 0, -2.55, vss_x + 0.2, -2.25)
    via(cell, "via2", vss_x - 0.1, -2.5, vss_x + 0.1, -2.3)
    return {"vdd": vdd_x, "vss": vss_x, "input": input_x, "top": top}


def driver():
    cell = gdstk.Cell("ravdrive_driver")

    # positive half and its mirror image
    half = gdstk.Cell("ravdrive_driver_half")
    place = driver_half(half)
    for polygon in half.polygons:
        cell.add(polygon.copy(), polygon.copy().mirror((0, 0), (0, 1)))

    # bias diode on the axis
    diode = Transistor(cell, "pfet", -1.105, 1, 30, 0.35, 3)
    diode.wire(["ib", None, None, "vdd"], {"ib": 0, "vdd": place["vdd"]}, repeats=3)
    diode.gate_to("top", 0)
    diode.gate_to("bottom", 0)
    via(cell, "via2", -0.1, -3.3, 0.1, -3.1)

    # shared well and its taps
    for y in (-0.85, 31.85):
        tap(cell, "n", -5.05, y - 0.17, 5.05, y + 0.17)
        for x in (-place["vdd"], place["vdd"]):
            via_stack(cell, x, y, "met1", "met3", width=0.4, height=0.34)
    rect(cell, "nwell", -5.45, -1.3, 5.45, 32.3)

    # common mode across the axis
    rect(cell, "met4", -7.2, 14.9, 7.2, 15.3)

    # ports
    input_x = place["input"]
    label(cell, "met3", "vdd", place["vdd"] - 0.2, -1.05, place["vdd"] + 0.2, 32.05)
    label(cell, "met3", "vss", place["vss"] - 0.2, -2.6, place["vss"] + 0.2, 27.05)
    label(cell, "met3", "ib", -0.2, -3.45, 0.2, diode.top + 0.55)
    label(cell, "met3", "outp", 4.1, 16.2, 9.5, 31.0)
    label(cell, "met3", "outn", -9.5, 16.2, -4.1, 31.0)
    label(cell, "met4", "inp", input_x - 0.75, place["top"], input_x + 0.75, 33.0)
    label(cell, "met4", "inn", -input_x - 0.75, place["top"], -input_x + 0.75, 33.0)
    return cell


CELLS = {"ravdrive_driver": driver, "ravdrive_replica": replica, "ravdrive_fbamp": fbamp, "ravdrive_lpf": lpf}

if __name__ == "__main__":
    main()
