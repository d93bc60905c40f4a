# bqm_core layout

import os
import sys
from collections import defaultdict

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 5

# cut size, spacing and metal enclosure (nm)
CUTS = {"licon": (170, 170, 0), "mcon": (170, 190, 0), "via": (150, 170, 85),
        "via2": (200, 200, 85), "via3": (200, 200, 90)}
METALS = ["met1", "met2", "met3", "met4"]

# MOS unit geometry (nm)
SD = 290
GATE_BUS_WIDTH = 500
ROW_GAP = 1000

# trunk columns, inner to outer
# RF nets are split between the sides by polarity, LO and IF nets by channel. I and Q RF nets carry the same
# signal and may run together, but the I and Q LO must not couple.
LEFT = {"g_p", "di_p", "dq_p", "si_p", "sq_p", "loi_p", "loi_n", "li_p", "li_n", "if_i_p", "if_i_n", "vbn"}
RIGHT = {"g_n", "di_n", "dq_n", "si_n", "sq_n", "loq_p", "loq_n", "lq_p", "lq_n", "if_q_p", "if_q_n"}
COLUMNS = {
    "vdd": 0, "g_p": 0, "g_n": 0, "vss": 1,
    "di_p": 2, "dq_n": 2, "dq_p": 3, "di_n": 3, "if_i_p": 2, "if_q_p": 2, "if_i_n": 3, "if_q_n": 3,
    "li_p": 4, "lq_p": 4, "li_n": 5, "lq_n": 5,
    "si_p": 6, "sq_n": 6, "sq_p": 7, "si_n": 7, "loi_p": 6, "loq_p": 6, "loi_n": 7, "loq_n": 7, "vbn": 6,
}
# nets whose trunks are drawn to one length
FAMILIES = [["g_p", "g_n"], ["di_p", "di_n", "dq_p", "dq_n"], ["si_p", "si_n", "sq_p", "sq_n"],
            ["loi_p", "loi_n", "loq_p", "loq_n"], ["li_p", "li_n", "lq_p", "lq_n"], ["if_i_p", "if_i_n", "if_q_p", "if_q_n"]]
COLUMN_WIDTHS = [3000, 1000, 500, 500, 500, 500, 500, 500]
TRUNK_WIDTHS = {"vss": 1000, "vdd": 2000, "g_p": 3000, "g_n": 3000}
HALF_WIDTH = 19500
CHANNEL_GAP = 1000

PORTS = ["vdd", "vss", "vbn", "vbleed", "vgm", "g_p", "g_n", "si_p", "si_n", "sq_p", "sq_n",
         "loi_p", "loi_n", "loq_p", "loq_n", "if_i_p", "if_i_n", "if_q_p", "if_q_n"]
PROBED = ["di_p", "di_n", "dq_p", "dq_n", "li_p", "li_n", "lq_p", "lq_n"]


def sides(net):
    return ["left"] * (net not in RIGHT) + ["right"] * (net not in LEFT)


def column_x(column, side):
    x = HALF_WIDTH + CHANNEL_GAP
    for index in range(column):
        x += COLUMN_WIDTHS[index] + 400
    x += COLUMN_WIDTHS[column] // 2
    return -x if side == "left" else x


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.trans = db.Trans()
        self.units = []
        self.bodies = []
        self.straps = []
        self.gate_buses = []
        self.joints = defaultdict(list)
        self.labels = {}

    def box(self, layer, left, bottom, right, top):
        shape = self.trans * db.Box(left, bottom, right, top)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        return shape

    def region(self, layer, region):
        for polygon in region.each():
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.trans * polygon)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def cuts(self, layer, left, bottom, right, top):
        size, space, _ = CUTS[layer]
        pitch = size + space
        columns = max(1, (right - left - size) // pitch + 1)
        rows = max(1, (top - bottom - size) // pitch + 1)
        x0 = left + (right - left - size - (columns - 1) * pitch) // (2 * GRID) * GRID
        y0 = bottom + (top - bottom - size - (rows - 1) * pitch) // (2 * GRID) * GRID
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def stack(self, lower, upper, left, bottom, right, top):
        """Metal pads from lower to upper over the box, with a cut array between each pair."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], left, bottom, right, top)
        for level in range(first, last):
            cut = ["via", "via2", "via3"][level]
            margin = CUTS[cut][2]
            self.cuts(cut, left + margin, bottom + margin, right - margin, top - margin)

    def join(self, net, side, layer, edge, y, height):
        """Run a wire from x = edge out to the net's trunk on one side and drop onto it."""
        x = column_x(COLUMNS[net], side)
        half = max(TRUNK_WIDTHS.get(net, 500), 500) // 2
        far = x - half if side == "left" else x + half
        self.box(layer, min(edge, far), y - height // 2, max(edge, far), y + height // 2)

        # make the landing pad tall enough to enclose its cuts, whatever the wire's height
        pad = max(height, 400) // 2
        if layer == "met4":
            self.stack("met3", "met4", x - half, y - pad, x + half, y + pad)
        else:
            self.stack(layer, "met3", x - half, y - pad, x + half, y + pad)
        self.joints[net, side].append((y - height // 2, y + height // 2))

    def extent(self, net):
        """The y span of a net's trunks, widened to its family's so that I, Q, p and n trunks load alike."""
        family = next((group for group in FAMILIES if net in group), [net])
        spans = [span for (owner, _), found in self.joints.items() if owner in family for span in found]
        return min(low for low, _ in spans), max(high for _, high in spans)

    def trunks(self):
        for net, side in self.joints:
            x, half = column_x(COLUMNS[net], side), TRUNK_WIDTHS.get(net, 500) // 2
            low, high = self.extent(net)
            self.box("met3", x - half, low, x + half, high)

    def trunk_middle(self, net, side):
        if net in self.labels:
            return column_x(COLUMNS[net], side), self.labels[net]
        low, high = self.extent(net)
        return column_x(COLUMNS[net], side), (low + high) // 2 // GRID * GRID


# device drawing

class Gates:
    """How a row's gates are contacted and bussed.

    lower is None for fingers contacted at their upper end only. A list of nets contacts both ends, with
    the lower straps on gate buses of their own below the row. "shared" contacts both ends and drops the
    lower straps onto the row below's upper buses; its tap rail then runs on li, with met1 only at the
    row ends, so that the drops can cross it.
    """

    def __init__(self, lower=None, contact_rows=1, bus_width=GATE_BUS_WIDTH):
        self.lower = lower
        self.strap = 360 + (contact_rows - 1) * 340
        # A strap at both ends comes down to the poly-to-diffusion spacing, which shortens each finger's
        # narrow neck from 130 nm to 75 nm; its contacts stay 240 nm from the diffusion.
        self.neck = 130 if lower is None else 75
        self.bus_width = bus_width
        self.pitch = bus_width + 400

    def depth(self):
        """How far the row's tap rail and implants reach below its diffusion."""
        if self.lower is None:
            return 895
        if self.lower == "shared":
            return 1035 + self.strap
        return 1245 + self.strap + (len(self.lower) - 1) * self.pitch + self.bus_width // 2


ONE_END = Gates()


def gate_strap(d, left, right, low, high, contacts):
    """A poly strap across a unit's fingers with contacts up to met1 in the span given; returns their counts."""
    bottom, top = contacts
    d.box("poly", left, low, right, high)
    licons = d.cuts("licon", left + 50, bottom, right - 50, top)
    d.box("li", left - 30, bottom, right + 30, top)
    mcons = d.cuts("mcon", left, bottom, right, top)
    d.box("met1", left - 60, bottom - 30, right + 60, top + 30)
    return licons, mcons


def mos_row(d, kind, x0, y, length, width, units, sd_buses, gate_buses, rail, gates=ONE_END, below=None):
    """One row of transistor units, each on its own diffusion, with its tap rail below and buses.

    A unit entry of None places a tap column, which keeps long fingers within latch-up reach of a tap.
    below gives the y of each upper gate bus of the row underneath, for lower straps that share them.
    """
    top = y + width
    base = y + 895 - gates.depth()
    both = gates.lower is not None
    x = x0
    strips, tabs, columns = [], [], []
    for unit in units:
        if unit is None:
            columns.append((x, x + 500))
            d.box("tap", x, base - 770, x + 500, top)
            d.cuts("licon", x + 165, base - 200, x + 335, top - 120)
            d.box("li", x + 165, base - 400, x + 335, top - 40)
            d.cuts("mcon", x + 165, base - 200, x + 335, top - 120)
            d.box("met1", x + 120, base - 770, x + 380, top - 60)
            x += 500 + 270
            continue
        device, fingers, nets, gate = unit
        unit_width = fingers * length + (fingers + 1) * SD
        diff = d.box("diff", x, y, x + unit_width, top)
        if device:
            d.units.append((device, diff))

        # draw the fingers and the gate straps
        for finger in range(fingers):
            left = x + SD + finger * (length + SD)
            d.box("poly", left, y - 130, left + length, top + 130)
        if both and device is not None:
            # Span the whole unit, so that each strap holds three contacts to a row rather than one.
            strap_left, strap_right = x, x + unit_width
        else:
            strap_left, strap_right = x + SD, x + unit_width - SD
        if strap_right - strap_left < 330:
            middle = (strap_left + strap_right) // 2
            strap_left, strap_right = middle - 165, middle + 165
        if device is None:
            gate_strap(d, strap_left, strap_right, top + 130, top + 490, (top + 240, top + 410))
        else:
            reach = 130 + gates.strap
            ends = [gate_strap(d, strap_left, strap_right, top + gates.neck, top + reach, (top + 240, top + reach - 80))]
            if both:
                ends.append(gate_strap(d, strap_left, strap_right, y - reach, y - gates.neck, (y - reach + 80, y - 240)))
            d.straps.append((device, gate, diff, ends, gates.neck))

        # contact the source and drain stripes
        centres = []
        for index in range(fingers + 1):
            centre = x + index * (length + SD) + SD // 2
            d.cuts("licon", centre - 85, y + 60, centre + 85, top - 60)
            d.box("li", centre - 85, y - 20, centre + 85, top + 20)
            d.cuts("mcon", centre - 85, y + 100, centre + 85, top - 100)
            d.box("met1", centre - 130, y + 40, centre + 130, top - 40)
            if nets[index] == rail:
                d.box("met1", centre - 130, base - 300, centre + 130, y + 40)
            strips.append((centre, nets[index]))
            centres.append(centre)

        # tie a dummy's gate to its stripes, or bring a live gate up to its bus
        if device is None:
            d.box("met1", centres[0] - 130, top - 100, centres[-1] + 130, top + 220)
        else:
            tabs.append(((x + unit_width // 2) // GRID * GRID, gate))
        x += unit_width + 270
    right = x - 270

    # lay the tap rail below the row, on li alone between its ends where lower straps drop across it
    d.box("tap", x0, base - 770, right, base - 270)
    d.cuts("licon", x0 + 120, base - 605, right - 120, base - 435)
    d.box("li", x0 + 40, base - 685, right - 40, base - 355)
    ends = [(x0, right)] if gates.lower != "shared" else [(x0, x0 + 1200), (right - 1200, right)]
    for left, right_edge in ends:
        d.cuts("mcon", left + 120, base - 605, right_edge - 120, base - 435)
        d.box("met1", left, base - 770, right_edge, base - 270)

    # add implants around the tap columns, the well and the strap contact masks
    well_select, tap_select = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    taps = db.Region(db.Box(x0 - 125, base - 895, right + 125, base - 135))
    for left, right_edge in columns:
        taps.insert(db.Box(left - 135, base - 895, right_edge + 135, top + 125))
    d.region(tap_select, taps)
    d.region(well_select, db.Region(db.Box(x0 - 125, y - 135, right + 125, top + 125)) - taps)
    if kind == "p":
        d.box("nwell", x0 - 180, base - 950, right + 180, top + 180)
    upper_strap = top + 130 + gates.strap
    d.box("npc", x0 + SD - 200, top + 140, right - SD + 200, upper_strap + 20)
    if both:
        npc = db.Region(db.Box(x0 + SD - 200, y - 150 - gates.strap, right - SD + 200, y - 140))
        for left, right_edge in columns:
            npc -= db.Region(db.Box(left - 150, y - 150 - gates.strap, right_edge + 150, y - 140))
        d.region("npc", npc)

    # run source and drain buses over the fingers
    joints = []
    pitch = (width - 400) // len(sd_buses)
    bus = min(pitch // 2, 2000) // 10 * 10
    for slot, net in enumerate(sd_buses):
        middle = (y + 200 + slot * pitch + pitch // 2) // GRID * GRID
        d.box("met2", x0, middle - bus // 2, right, middle + bus // 2)
        for centre, owner in strips:
            if owner == net:
                d.stack("met1", "met2", centre - 130, middle - bus // 2, centre + 130, middle + bus // 2)
        joints.append((net, middle, bus))

    # run gate buses above the upper straps and below the lower ones
    half = gates.bus_width // 2
    upper = {net: upper_strap + 340 + slot * gates.pitch for slot, net in enumerate(gate_buses)}
    lower = {}
    if isinstance(gates.lower, list):
        lower = {net: y - 130 - gates.strap - 340 - slot * gates.pitch for slot, net in enumerate(gates.lower)}
    for net, middle in [*upper.items(), *lower.items()]:
        d.box("met2", x0, middle - half, right, middle + half)
        joints.append((net, middle, gates.bus_width))
        d.gate_buses.append((net, middle, right - x0, gates.bus_width, sum(owner == net for _, owner in tabs)))
    drops = [(upper, top + 210, 1)] + [(lower or below, y - 210, -1)] * both
    for buses, edge, step in drops:
        for centre, net in tabs:
            middle = buses[net]
            d.box("met1", centre - 130, min(edge, middle + step * 160), centre + 130, max(edge, middle + step * 160))
            d.cuts("via", centre - 75, middle - 75, centre + 75, middle + 75)

    ceiling = max(upper.values()) + half
    return {"left": x0, "right": right, "rail": (rail, base - 520, 500), "buses": joints, "top": ceiling,
            "gate_buses": upper}


def units_for(devices, pattern, fingers, rail, columns=False):
    """A row's units with a dummy finger at each end, and tap columns at the ends and middle when asked."""
    dummy = (None, 1, [rail, rail], rail)
    live = [(name, fingers, *devices[name]) for name in pattern]
    if columns:
        half = len(live) // 2
        return [None, dummy, *live[:half], None, *live[half:], dummy, None]
    return [dummy, *live, dummy]


def row_width(units, length):
    return sum(500 + 270 if unit is None else unit[1] * length + (unit[1] + 1) * SD + 270 for unit in units) - 270


def join_row(d, row):
    """Take a row's rail and buses out to their trunks."""
    rail, y, height = row["rail"]
    for side in sides(rail):
        d.join(rail, side, "met1", row["left"] if side == "left" else row["right"], y, height)
    for net, y, height in row["buses"]:
        if net in COLUMNS:
            for side in sides(net):
                d.join(net, side, "met2", row["left"] if side == "left" else row["right"], y, height)


def array(d, kind, y, length, width, rows, sd_buses, gate_buses, rail, title, gates=None):
    """Rows of units, stacked upward from y and centred on x = 0, each with its own bus order and gate style.

    y is where the first row's diffusion would start with no buses below it.
    """
    drawn = []
    gates = gates or [ONE_END] * len(rows)
    y += gates[0].depth() - 895
    for index, (units, sd_order, gate_order) in enumerate(zip(rows, sd_buses, gate_buses)):
        x0 = -row_width(units, length) // 2 // GRID * GRID
        below = drawn[-1]["gate_buses"] if gates[index].lower == "shared" else None
        row = mos_row(d, kind, x0, y, length, width, units, sd_order, gate_order, rail, gates[index], below)
        join_row(d, row)
        drawn.append(row)
        if index + 1 < len(rows):
            # a row that shares the buses below puts its rail just above them
            gap = 75 if gates[index + 1].lower == "shared" else ROW_GAP
            y = row["top"] + gap + gates[index + 1].depth()
    print(f"{title}: {len(rows)} row{'s' * (len(rows) > 1)}, {row_width(rows[0], length) / 1000:.2f} um wide")
    return drawn


def resistor(d, device, left, bottom, width, length):
    """A res_high_po segment along y with contact heads; returns the two head pads on met1."""
    head = 2080
    top = bottom + length + 2 * head
    d.box("poly", left, bottom, left + width, top)
    d.bodies.append((device, d.box("polyres", left, bottom + head, left + width, top - head)))
    slots = (width - 510 - 190) // 710 + 1
    first = left + (width - (slots - 1) * 710 - 190) // (2 * GRID) * GRID
    pads = []
    for low, high, inner in ((bottom, bottom + head, bottom + head), (top - head, top, top - head)):
        for slot in range(slots):
            x = first + slot * 710
            d.box("licon", x, max(low, bottom + 80), x + 190, min(high, top - 80))
        d.box("li", left, min(low, inner - 80), left + width, max(high, inner + 80))
        d.cuts("mcon", left + 80, low + 100, left + width - 80, high - 100)
        pads.append(d.box("met1", left + 50, low + 40, left + width - 50, high - 40))
    return pads


def resistor_implants(d, left, bottom, right, top):
    """Select, contact mask and resistor mask over a group of segments, given their poly extent."""
    d.box("psdm", left - 110, bottom - 110, right + 110, top + 110)
    d.box("npc", left - 95, bottom - 95, right + 95, top + 95)
    d.box("rpm", left - 200, bottom - 200, right + 200, top + 200)


def mim(d, left, bottom, size):
    """A cap_mim_m3_1; returns the bottom plate and the top plate."""
    d.box("capm", left, bottom, left + size, bottom + size)
    plate = d.box("met3", left - 200, bottom - 200, left + size + 200, bottom + size + 200)
    d.cuts("via3", left + 200, bottom + 200, left + size - 200, bottom + size - 200)
    roof = d.box("met4", left + 100, bottom + 100, left + size - 100, bottom + size - 100)
    return plate, roof


# core placement

def point_symmetric(first_row):
    return [first_row, list(reversed(first_row))]


def gate_resistors(d):
    """Four res_high_po from vgm to g_p and g_n, four segments each, with their ends on buses below."""
    width, length, pitch = 1410, 21000, 2010
    order = [("rg_p", "vgm", "g_p"), ("rg_n", "g_n", "vgm"), ("rg_n", "vgm", "g_n"), ("rg_p", "g_p", "vgm")]
    left0 = -(16 * pitch - 600) // 2 // GRID * GRID
    right0 = left0 + 16 * pitch - 600
    bottom = 3000
    bus_y = {"g_p": 500, "vgm": 1400, "g_n": 2300}
    for index, (device, start, end) in enumerate(order):
        pads = [resistor(d, device, left0 + (index * 4 + segment) * pitch, bottom, width, length) for segment in range(4)]

        # join the segments in series, top and bottom in turn
        for segment in range(3):
            a, b = pads[segment][1 - segment % 2], pads[segment + 1][1 - segment % 2]
            d.box("met1", a.left, a.bottom, b.right, a.top)

        # drop both ends onto their buses
        for pad, net in ((pads[0][0], start), (pads[3][0], end)):
            middle = pad.center().x // GRID * GRID
            d.box("met1", middle - 130, bus_y[net] - 160, middle + 130, pad.top)
            d.cuts("via", middle - 75, bus_y[net] - 75, middle + 75, bus_y[net] + 75)
    resistor_implants(d, left0, bottom, right0, bottom + length + 4160)
    for net, y in bus_y.items():
        d.box("met2", left0, y - 250, right0, y + 250)
    d.join("g_p", "left", "met2", left0, bus_y["g_p"], 500)
    d.join("g_n", "right", "met2", right0, bus_y["g_n"], 500)
    d.label("met2", "vgm", right0 - 250, bus_y["vgm"])
    print(f"gate resistors: 16 segments of {width / 1000} x {length / 1000} um")
    return bottom + length + 4160 + 200


def transconductors(d, y):
    gm = {
        "gm_ip": (["si_p", "di_p", "si_p"], "g_p"), "gm_in": (["si_n", "di_n", "si_n"], "g_n"),
        "gm_qp": (["sq_p", "dq_p", "sq_p"], "g_p"), "gm_qn": (["sq_n", "dq_n", "sq_n"], "g_n"),
    }
    # Run the second half of a row as the first read backwards with I and Q exchanged.
    # Each I unit then has the same kinds of neighbours as its Q twin, down to the row ends.
    half = ["gm_ip", "gm_qp", "gm_in", "gm_qn"] * 3
    twin = {"gm_ip": "gm_qp", "gm_qp": "gm_ip", "gm_in": "gm_qn", "gm_qn": "gm_in"}
    # Four rows of 5 um fingers: the second pair repeats the first, so the centroids stay put.
    rows = [units_for(gm, sequence, 2, "vss") for sequence in point_symmetric(half + [twin[name] for name in reversed(half)])] * 2

    # keep drains away from the gate bars, and p drains away from n drains
    sd_buses = [["si_p", "di_p", "dq_p", "sq_p", "sq_n", "dq_n", "di_n", "si_n"],
                ["sq_p", "dq_p", "di_p", "si_p", "si_n", "di_n", "dq_n", "sq_n"]] * 2
    gate_buses = [["g_p", "vss", "g_n"], ["g_n", "vss", "g_p"]] * 2
    # Contact both ends of every finger. The lower straps of each row drop onto the upper buses of the row
    # below, where the unit underneath is its twin on the same gate net.
    first = Gates(["g_n", "vss", "g_p"], contact_rows=3, bus_width=1500)
    gates = [first] + [Gates("shared", contact_rows=3, bus_width=1500)] * 3
    return array(d, "n", y, 150, 5000, rows, sd_buses, gate_buses, "vss", "transconductors", gates)


def quads(d, y):
    quad = {}
    for channel, source_p, source_n, load_p, load_n, lo_p, lo_n in (
            ("i", "di_p", "di_n", "li_p", "li_n", "loi_p", "loi_n"), ("q", "dq_p", "dq_n", "lq_p", "lq_n", "loq_p", "loq_n")):
        quad[f"sw_{channel}1"] = ([load_p, source_p, load_p], lo_p)
        quad[f"sw_{channel}2"] = ([load_n, source_p, load_n], lo_n)
        quad[f"sw_{channel}3"] = ([load_n, source_n, load_n], lo_p)
        quad[f"sw_{channel}4"] = ([load_p, source_n, load_p], lo_n)

    # Give each I switch the same kinds of neighbours as its Q twin, and let I drains and LO gates face Q ones
    # of either polarity about equally. Same-polarity neighbours alone pulled the I and Q LO toward each other.
    pattern = ["sw_i1", "sw_q3", "sw_i2", "sw_i4", "sw_q4", "sw_q2", "sw_i3", "sw_q1"]
    # Tap columns keep the tops of the 10 um fingers within latch-up reach of a tap, with the rail pushed below
    # the lower gate buses.
    rows = [units_for(quad, sequence, 2, "vss", columns=True) for sequence in point_symmetric(pattern)]

    # keep the RF sources away from the LO gate bars, with a vss shield between the I and Q LO
    sd_buses = [["di_p", "dq_p", "li_p", "li_n", "dq_n", "di_n", "lq_n", "lq_p"],
                ["dq_p", "di_p", "lq_p", "lq_n", "di_n", "dq_n", "li_n", "li_p"]]
    gate_buses = [["loi_p", "loi_n", "vss", "loq_n", "loq_p"], ["loq_p", "loq_n", "vss", "loi_n", "loi_p"]]
    gates = [Gates(order) for order in gate_buses]
    return array(d, "n", y, 150, 10000, rows, sd_buses, gate_buses, "vss", "quads", gates)


def bleeds(d, y):
    """One row, since a second row of 50 um fingers would stand taller than the whole load."""
    bleed = {f"bl_{name}": (["vdd", net, "vdd"], "vbleed")
             for name, net in (("ip", "li_p"), ("in", "li_n"), ("qp", "lq_p"), ("qn", "lq_n"))}

    # put I+ at the row ends and its Q twin beside the middle tap column
    half = ["bl_ip", "bl_in", "bl_qn", "bl_qp", "bl_ip", "bl_qn", "bl_in", "bl_qp"]
    rows = [units_for(bleed, half + list(reversed(half)), 2, "vdd", columns=True)]
    drawn = array(d, "p", y, 500, 50000, rows, [["li_p", "li_n", "vdd", "lq_n", "lq_p"]], [["vbleed"]], "vdd", "bleeds")
    d.label("met2", "vbleed", drawn[0]["left"] + 250, drawn[0]["buses"][-1][1])
    return drawn


def loads(d, y):
    """Eight 10 um segments lying along x, fed from vdd at one head and from the load net at the other."""
    width, length = 10000, 30600
    span = length + 4160
    order = [("rl_ip", "li_p"), ("rl_in", "li_n"), ("rl_qp", "lq_p"), ("rl_qn", "lq_n")]
    for index, (device, net) in enumerate(order + list(reversed(order))):
        centre = y + 200 + index * (width + 600) + width // 2

        # draw the segment along y, then turn it a quarter to lie along x
        d.trans = db.Trans(db.Trans.R90, db.Vector(0, 0))
        pads = resistor(d, device, centre - width // 2, -span // 2, width, length)
        d.trans = db.Trans()

        # take each head out to its trunk
        for pad, side in zip(sorted(pads, key=lambda pad: pad.left), ("left", "right")):
            target = net if sides(net)[0] == side else "vdd"
            d.stack("met1", "met2", pad.left, centre - 1000, pad.right, centre + 1000)
            d.join(target, side, "met2", pad.left if side == "left" else pad.right, centre, 2000)
    top = y + 200 + 8 * (width + 600) - 600
    resistor_implants(d, -span // 2, y + 200, span // 2, top)
    print(f"load resistors: 8 segments of {width / 1000} x {length / 1000} um")
    return top + 200


def capacitors(d, bottom, top):
    """The load caps over the load resistors, I on the left and Q on the right, top plate first."""
    columns = {"left": [("vdd", "li_p", 16000), ("li_p", "li_n", 18000), ("vdd", "li_n", 16000)],
               "right": [("vdd", "lq_n", 16000), ("lq_p", "lq_n", 18000), ("vdd", "lq_p", 16000)]}
    for side, caps in columns.items():
        height = sum(size for _, _, size in caps) + 1600 * (len(caps) - 1)
        y = ((bottom + top) // 2 + height // 2) // GRID * GRID
        for top_net, bottom_net, size in caps:
            y -= size
            left = -9800 - size // 2 if side == "left" else 9800 - size // 2
            plate, roof = mim(d, left, y, size)
            low, high = y + size // 4, y + 3 * size // 4

            # bring the bottom plate up to met4 on a tab on the channel side
            if side == "left":
                tab, pad = (plate.left - 1000, plate.left), (plate.left - 1000, plate.left - 100)
            else:
                tab, pad = (plate.right, plate.right + 1000), (plate.right + 100, plate.right + 1000)
            d.box("met3", tab[0], low - 750, tab[1], low + 750)
            d.stack("met3", "met4", pad[0], low - 750, pad[1], low + 750)
            d.join(bottom_net, side, "met4", pad[0] if side == "left" else pad[1], low, 1500)
            d.join(top_net, side, "met4", roof.left if side == "left" else roof.right, high, 1500)
            y -= 1600
    print(f"capacitors: two columns of {height / 1000:.1f} um over the loads")


def followers(d, y):
    follower = {f"fo_{name}": (["vdd", out, "vdd"], gate)
                for name, out, gate in (("ip", "if_i_p", "li_p"), ("in", "if_i_n", "li_n"),
                                        ("qp", "if_q_p", "lq_p"), ("qn", "if_q_n", "lq_n"))}

    # balance the I and Q gate bars that face each other, as in the quads
    pattern = ["fo_ip", "fo_in", "fo_ip", "fo_in", "fo_qp", "fo_qn", "fo_ip", "fo_in", "fo_qn", "fo_qp", "fo_qn", "fo_qp"]
    rows = [units_for(follower, sequence, 2, "vss", columns=True) for sequence in point_symmetric(pattern)]
    sd_buses = [["if_i_p", "if_i_n", "vdd", "if_q_n", "if_q_p"], ["if_q_p", "if_q_n", "vdd", "if_i_n", "if_i_p"]]
    gate_buses = [["li_p", "li_n", "vss", "lq_n", "lq_p"], ["lq_p", "lq_n", "vss", "li_n", "li_p"]]
    return array(d, "n", y, 500, 15000, rows, sd_buses, gate_buses, "vss", "followers")


def sinks(d, y):
    """Five-finger units, so that each sink's ten fingers split into a point-symmetric pair."""
    sink = {f"sk_{name}": (["vss", out] * 3, "vbn")
            for name, out in (("ip", "if_i_p"), ("in", "if_i_n"), ("qp", "if_q_p"), ("qn", "if_q_n"))}
    rows = [units_for(sink, sequence, 5, "vss") for sequence in point_symmetric(["sk_ip", "sk_in", "sk_qp", "sk_qn"])]
    sd_buses = [["if_i_p", "if_i_n", "vss", "if_q_n", "if_q_p"], ["if_q_p", "if_q_n", "vss", "if_i_n", "if_i_p"]]
    return array(d, "n", y, 500, 12000, rows, sd_buses, [["vbn"]] * 2, "vss", "sinks")


def draw_core():
    d = Drawing("bqm_core")

    # stack the blocks upward in signal order, RF at the bottom
    y = gate_resistors(d) + ROW_GAP + 895
    rows = transconductors(d, y)

    # land the RF gate ports at the middle of the transconductor gate buses, where their current goes
    spans = [middle for row in rows for net, middle, _ in row["buses"] if net == "g_p"]
    d.labels["g_p"] = d.labels["g_n"] = (min(spans) + max(spans)) // 2 // GRID * GRID
    y = rows[-1]["top"] + ROW_GAP + 895
    y = quads(d, y)[-1]["top"] + ROW_GAP + 950
    load_bottom = bleeds(d, y)[-1]["top"] + 1500
    load_top = loads(d, load_bottom)
    capacitors(d, load_bottom, load_top)
    y = followers(d, load_top + ROW_GAP + 895)[-1]["top"] + ROW_GAP + 895
    sinks(d, y)

    # draw the trunks and label ports and probed nets on them
    d.trunks()
    for net in PORTS + PROBED:
        if net not in ("vbleed", "vgm"):
            x, y = d.trunk_middle(net, sides(net)[0])
            d.label("met3", net, x, y)
    return d


def centroids(d):
    """Area centroids of each device's gates (poly over diffusion) and resistor bodies, in um."""
    def region(name):
        return db.Region(d.cell.begin_shapes_rec(d.layout.layer(*LAYERS[name])))

    sums = defaultdict(lambda: [0, 0, 0])
    for shapes, owners in ((region("poly") & region("diff"), d.units), (region("polyres"), d.bodies)):
        for polygon in shapes.each():
            box = polygon.bbox()
            owner = next((device for device, area in owners if area.contains(box.p1) and area.contains(box.p2)), None)
            if owner:
                area = polygon.area()
                sums[owner][0] += area
                sums[owner][1] += area * box.center().x
                sums[owner][2] += area * box.center().y
    return {owner: (x / area / 1000, y / area / 1000) for owner, (area, x, y) in sums.items()}


# gate resistance
# Sheet and contact resistances from Magic's sky130A tech file (ohm a square, ohm a cut).
POLY_OHM, MET2_OHM, MET3_OHM = 48.2, 0.125, 0.047
LICON_OHM, MCON_OHM, VIA_OHM = 152.0, 9.3, 4.5
GATE_NETS = ["g_p", "g_n", "loi_p", "loi_n", "loq_p", "loq_n", "li_p", "li_n", "lq_p", "lq_n", "vbn", "vbleed"]


def unit_resistance(fingers, ends, neck):
    """A unit's gate resistance from its fingers' (width, length) and neck in nm and each strap's (licons, mcons).

    A finger fed at one end acts as R/3 of its poly, and fed at both as R/12, each behind a poly neck
    from the diffusion to the strap. Each strap's contacts and the via to its bus are in series.
    """
    both = len(ends) == 2
    admittance = 0.0
    for width, length in fingers:
        body = POLY_OHM * width / length
        neck_ohm = POLY_OHM * neck / length
        admittance += 1.0 / (neck_ohm / 2 + body / 12 if both else neck_ohm + body / 3)
    straps = [LICON_OHM / licons + MCON_OHM / mcons + VIA_OHM for licons, mcons in ends]
    return 1.0 / admittance + 1.0 / sum(1.0 / strap for strap in straps)


def gate_resistance(d):
    """Each gate net's resistance from the drawn fingers, straps, gate buses and trunks, in ohm."""
    gates = db.Region(d.cell.begin_shapes_rec(d.layout.layer(*LAYERS["poly"]))) & \
        db.Region(d.cell.begin_shapes_rec(d.layout.layer(*LAYERS["diff"])))
    units = defaultdict(list)
    fingers = defaultdict(int)
    both = {}
    for device, net, diff, ends, neck in d.straps:
        drawn = [(polygon.bbox().height(), polygon.bbox().width()) for polygon in gates.each()
                 if diff.contains(polygon.bbox().p1) and diff.contains(polygon.bbox().p2)]
        units[net].append(unit_resistance(drawn, ends, neck))
        fingers[net] += len(drawn)
        both[net] = len(ends) == 2

    # gate buses in parallel, each tapped along its length and fed from one side or both
    buses = defaultdict(float)
    for net, _, length, width, taps in d.gate_buses:
        if taps:
            feed = 3 if len(sides(net)) == 1 else 12
            buses[net] += 1.0 / (MET2_OHM * length / width / feed)

    # trunk from its middle, where the port is labelled, to the mean of the net's joins
    figures = {}
    for net in GATE_NETS:
        # a net left without fingers gets no figure, so that a miswired layout still builds for LVS to judge
        if not units[net] or net not in buses:
            figures[net] = None
            continue
        side = sides(net)[0]
        joints = [(low + high) / 2 for low, high in d.joints.get((net, side), [])]
        joints = [y for y in joints if any(owner == net and y == middle for owner, middle, *_ in d.gate_buses)]
        trunk = 0.0
        if joints:
            middle = d.trunk_middle(net, side)[1]
            travel = sum(abs(y - middle) for y in joints) / len(joints)
            trunk = MET3_OHM * travel / TRUNK_WIDTHS.get(net, 500)
        total = 1.0 / sum(1.0 / unit for unit in units[net]) + 1.0 / buses[net] + trunk
        figures[net] = (total, fingers[net], both[net])
    return figures


def print_gate_resistance(figures):
    print("gate resistance, from the drawn poly, contacts, buses and trunks:")
    for net, figure in figures.items():
        if figure is None:
            print(f"  {net:6} no drawn finger")
            continue
        ohm, count, both = figure
        print(f"  {net:6} {ohm:8.2f} ohm  ({count} fingers, contacted at {'both ends' if both else 'one end'})")


MATCHED = {
    "transconductors": ["gm_ip", "gm_in", "gm_qp", "gm_qn"],
    "switches": [f"sw_{channel}{index}" for channel in "iq" for index in range(1, 5)],
    "bleeds": ["bl_ip", "bl_in", "bl_qp", "bl_qn"],
    "load resistors": ["rl_ip", "rl_in", "rl_qp", "rl_qn"],
    "followers": ["fo_ip", "fo_in", "fo_qp", "fo_qn"],
    "sinks": ["sk_ip", "sk_in", "sk_qp", "sk_qn"],
    "gate resistors": ["rg_p", "rg_n"],
}


def check_centroids(d):
    found = centroids(d)
    failed = []
    for group, members in MATCHED.items():
        points = [found.get(member) for member in members]
        print(f"{group}:")
        for member, point in zip(members, points):
            print(f"  {member:6} " + (f"({point[0]:9.4f}, {point[1]:9.4f}) um" if point else "missing"))
        if None in points or max(abs(a[i] - b[i]) for a in points for b in points for i in (0, 1)) > 0.0025:
            failed.append(group)
    return failed


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bqm_core.py OUT.gds")
    d = draw_core()

    # check the common centroids
    failed = check_centroids(d)
    if failed:
        raise SystemExit(f"common centroid broken: centroids differ by more than 2.5 nm in {', '.join(failed)}")
    print_gate_resistance(gate_resistance(d))

    # report the size and write the GDS
    box = d.cell.bbox()
    print(f"cell: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {box.area() / 1e6:.0f} um2")
    os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
    d.layout.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
