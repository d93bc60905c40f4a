# Shared drawing helpers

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

    def land(self, net, side, layer, edge, x, half, far, y, height):
        """Run a wire from x = edge to far, the near side of a trunk at x, and drop onto the trunk with a pad."""
        self.box(layer, min(edge, far), y - height // 2, max(edge, far), y + height // 2)
        # make the landing pad tall enough to enclose its cuts, whatever the wire's height
        pad = max(height, 400) // 2
        if layer == "met4":
            self.stack("met3", "met4", x - half, y - pad, x + half, y + pad)
        else:
            self.stack(layer, "met3", x - half, y - pad, x + half, y + pad)
        self.joints[net, side].append((y - height // 2, y + height // 2))

    def stack(self, lower, upper, left, bottom, right, top):
        """Metal pads from lower to upper over the box, with a cut array between each pair."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], left, bottom, right, top)
        for level in range(first, last):
            cut = ["via", "via2", "via3"][level]
            margin = CUTS[cut][2]
            self.cuts(cut, left + margin, bottom + margin, right - margin, top - margin)


def labelled(d):
    """The names labelled on metal in the top cell."""
    names = set()
    for layer in LABELS.values():
        for shape in d.cell.shapes(d.layout.layer(*layer)).each():
            if shape.is_text():
                names.add(shape.text.string)
    return names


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


def resistor(d, device, left, bottom, width, length):
    """A res_high_po segment along y with contact heads; returns the two head pads on met1."""
    head = 2080
    top = bottom + length + 2 * head
    d.box("poly", left, bottom, left + width, top)
    d.bodies.append((device, d.box("polyres", left, bottom + head, left + width, top - head)))
    slots = max(1, (width - 510 - 190) // 710 + 1)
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
    # widen the resistor mask round a narrow segment to its least width of 1.27 um (rpm.1a)
    wide = 1270 + 2 * GRID - 1
    grow_x = max(200, (wide - (right - left)) // (2 * GRID) * GRID)
    grow_y = max(200, (wide - (top - bottom)) // (2 * GRID) * GRID)
    d.box("rpm", left - grow_x, bottom - grow_y, right + grow_x, top + grow_y)


def mim(d, left, bottom, size):
    """A cap_mim_m3_1; returns the bottom plate and the top plate."""
    d.box("capm", left, bottom, left + size, bottom + size)
    plate = d.box("met3", left - 200, bottom - 200, left + size + 200, bottom + size + 200)
    d.cuts("via3", left + 200, bottom + 200, left + size - 200, bottom + size - 200)
    roof = d.box("met4", left + 100, bottom + 100, left + size - 100, bottom + size - 100)
    return plate, roof


def point_symmetric(first_row):
    return [first_row, list(reversed(first_row))]


# matching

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


def check_centroids(d, matched):
    """Print each matched group's centroids; returns the groups whose centroids differ by more than 2.5 nm."""
    found = centroids(d)
    failed = []
    for group, members in matched.items():
        points = [found.get(member) for member in members]
        print(f"{group}:")
        for member, point in zip(members, points):
            print(f"  {member:6} " + (f"({point[0]:9.4f}, {point[1]:9.4f}) um" if point else "missing"))
        if None in points or max(abs(a[i] - b[i]) for a in points for b in points for i in (0, 1)) > 0.0025:
            failed.append(group)
    return failed


# gate resistance
# Sheet and contact resistances from Magic's sky130A tech file (ohm a square, ohm a cut).
POLY_OHM, MET2_OHM, MET3_OHM = 48.2, 0.125, 0.047
LICON_OHM, MCON_OHM, VIA_OHM = 152.0, 9.3, 4.5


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


def gate_units(d):
    """Each gate net's unit resistances, finger count and whether its fingers are contacted at both ends."""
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
    return units, fingers, both


def finger_resistance(d):
    """Each gate net's fingers and straps in parallel, without its buses and trunk, in ohm."""
    units, fingers, both = gate_units(d)
    return {net: (1.0 / sum(1.0 / unit for unit in units[net]), fingers[net], both[net]) for net in units}


def print_gate_resistance(figures, counted=None):
    print(f"gate resistance, from {counted or 'the drawn poly, contacts, buses and trunks'}:")
    for net, figure in figures.items():
        if figure is None:
            print(f"  {net:6} no drawn finger")
            continue
        ohm, count, both = figure
        print(f"  {net:6} {ohm:8.2f} ohm  ({count} finger{'s' if count != 1 else ''}, contacted at {'both ends' if both else 'one end'})")


def finish(d, matched, argv, figures=None, counted=None):
    """Stop on a broken centroid, print the gate resistance and the size, and write the GDS named in argv."""
    if len(argv) != 2:
        raise SystemExit(f"usage: {os.path.basename(argv[0])} OUT.gds")
    failed = check_centroids(d, matched)
    if failed:
        raise SystemExit(f"common centroid broken: centroids differ by more than 2.5 nm in {', '.join(failed)}")
    if figures is not None:
        print_gate_resistance(figures, counted)
    box = d.cell.bbox()
    print(f"cell: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {box.area() / 1e6:.0f} um2")
    os.makedirs(os.path.dirname(argv[1]) or ".", exist_ok=True)
    d.layout.write(argv[1])
    print(f"wrote {argv[1]}")
