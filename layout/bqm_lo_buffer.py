# bqm_lo_buffer layout

import sys

import klayout.db as db

import draw
from draw import (GRID, MET2_OHM, MET3_OHM, ONE_END, Gates, gate_units, labelled, mim, mos_row, resistor,
                  resistor_implants, row_width, units_for)

# device sizes from the schematic (nm)
PAIR_LENGTH, PAIR_WIDTH = 150, 5000
TAIL_LENGTH, TAIL_WIDTH = 500, 12000
LOAD_WIDTH, LOAD_LENGTH, LOAD_SPACE = 1000, 3200, 600
BIAS_WIDTH, BIAS_LENGTH, FILTER_LENGTH = 350, 16000, 10000
INPUT_CAP, OUTPUT_CAP, FILTER_CAP = 27000, 22000, 16000
HEADS = 4160

# floorplan (nm)
# The cell is mirrored about x = 0, with every p net on the left and every n net on the right.
CAP_EDGE = 17000
CAP_Y = 1850
GAP = 1500
JOINER_X = 700
DRAIN_X = 2000
STRAP_X = 6000
FILTER_X = 10500

PORTS = ["vdd", "vss", "lo_p", "lo_n", "out_p", "out_n", "vbn", "vlo_in", "vlo_cm", "in_p", "in_n", "gate_p", "gate_n"]
PROBED = ["tail", "drain_p", "drain_n"]
MATCHED = {"pair": ["mp", "mn"], "loads": ["rl_p", "rl_n"]}
SIDES = ((-1, "p"), (1, "n"))


class Drawing(draw.Drawing):
    """A drawing that keeps where each pair gate port sits on its riser, for the gate resistance."""

    def __init__(self, name):
        super().__init__(name)
        self.gate_risers = {}


def span(side, inner, outer):
    """The x span between two distances from the centre line, on the left (side -1) or the right (side 1)."""
    return min(side * inner, side * outer), max(side * inner, side * outer)


def horizontal_resistor(d, device, left, bottom, width, length):
    """A res_high_po segment lying along x, with its implants; returns its head pads, left first."""
    d.trans = db.Trans(db.Trans.R90, db.Vector(left + length + HEADS, bottom))
    pads = resistor(d, device, 0, 0, width, length)
    d.trans = db.Trans()
    resistor_implants(d, left, bottom, left + length + HEADS, bottom + width)
    return sorted(pads, key=lambda pad: pad.left)


def landing(d, pad, upper, size=600):
    """A square landing on the middle of a narrow head pad, stacked up to the given metal."""
    x, y = pad.center().x // GRID * GRID, pad.center().y // GRID * GRID
    box = db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    d.stack("met1", upper, box.left, box.bottom, box.right, box.top)
    return box


# coupling caps and their bias resistors

def bias_resistors(d, y, plate_edge, net, prefix, port):
    """Two segments lying along x beside the caps, with their inner heads joined on met2 to the bias net.

    The outer heads come up to met3 tabs that overlap the caps' lower plates past plate_edge, where the port is.
    """
    length = BIAS_LENGTH + HEADS
    inner = []
    for side, suffix in SIDES:
        left, _ = span(side, CAP_EDGE, CAP_EDGE + length)
        pads = horizontal_resistor(d, f"{prefix}_{suffix}", left, y, BIAS_WIDTH, BIAS_LENGTH)
        outer_pad, inner_pad = pads if side < 0 else pads[::-1]
        tab = landing(d, outer_pad, "met3")
        reach = plate_edge + (500 if plate_edge > tab.top else -500)
        d.box("met3", tab.left, min(tab.bottom, reach), tab.right, max(tab.top, reach))
        d.label("met3", f"{port}_{suffix}", tab.center().x, (tab.center().y + plate_edge) // 2 // GRID * GRID)
        inner.append(landing(d, inner_pad, "met2"))
    d.box("met2", inner[0].left, inner[0].bottom, inner[1].right, inner[1].top)
    d.label("met2", net, 0, inner[0].center().y)


def coupling_caps(d, bottom, size, top_net=None):
    """A MIM on each side with its inner edge at CAP_EDGE; returns each side's lower plate and roof."""
    caps = {}
    for side, suffix in SIDES:
        left, _ = span(side, CAP_EDGE, CAP_EDGE + size)
        plate, roof = mim(d, left, bottom, size)
        caps[side] = (plate, roof)
        if top_net:
            d.label("met4", f"{top_net}_{suffix}", roof.center().x, roof.center().y)
    return caps


# tail mirror and its filter

def filter_network(d, bottom):
    """The vbn filter, its MIM in the middle and its resistor beside it; returns the plate, roof and upper head."""
    plate, roof = mim(d, -FILTER_CAP // 2, bottom, FILTER_CAP)
    pads = resistor(d, "rvbn", FILTER_X, bottom, BIAS_WIDTH, FILTER_LENGTH)
    resistor_implants(d, FILTER_X, bottom, FILTER_X + BIAS_WIDTH, bottom + FILTER_LENGTH + HEADS)
    lower, upper = sorted(pads, key=lambda pad: pad.bottom)
    d.label("met1", "vbn", lower.center().x, lower.center().y)
    return plate, roof, upper


def tail(d, bottom):
    """The 24 mirror fingers, drawn upside down so that the gate bus faces the filter and the tap rail the pair."""
    mirror = {"mtail": (["vss", "tail", "vss"], "vbn_tail")}
    units = units_for(mirror, ["mtail"] * 12, 2, "vss", columns=True)
    x0 = -row_width(units, TAIL_LENGTH) // 2 // GRID * GRID
    ceiling = 895 + TAIL_WIDTH + 130 + ONE_END.strap + 340 + ONE_END.bus_width // 2
    d.trans = db.Trans(db.Trans.M0, db.Vector(0, bottom + ceiling))
    row = mos_row(d, "n", x0, 895, TAIL_LENGTH, TAIL_WIDTH, units, ["tail"], ["vbn_tail"], "vss")
    d.trans = db.Trans()
    assert row["top"] == ceiling

    def flip(y):
        return bottom + ceiling - y

    buses = {net: (flip(middle), height) for net, middle, height in row["buses"]}
    print(f"tail: 1 row, {row_width(units, TAIL_LENGTH) / 1000:.2f} um wide")
    return {"left": row["left"], "right": row["right"], "top": bottom + ceiling, "rail": flip(row["rail"][1]),
            "buses": buses}


def pair(d, bottom):
    """Two units of two fingers for each side in ABBA order, contacted at both ends, with a dummy at each end."""
    devices = {"mp": (["tail", "drain_n", "tail"], "gate_p"), "mn": (["tail", "drain_p", "tail"], "gate_n")}
    units = units_for(devices, ["mp", "mn", "mn", "mp"], 2, "vss")
    gates = Gates(["gate_n", "gate_p"], contact_rows=2)
    x0 = -row_width(units, PAIR_LENGTH) // 2 // GRID * GRID
    row = mos_row(d, "n", x0, bottom + gates.depth(), PAIR_LENGTH, PAIR_WIDTH, units, ["tail", "drain_p", "drain_n"],
                  ["gate_p", "gate_n"], "vss", gates)
    buses = {}
    for net, middle, height in row["buses"]:
        buses.setdefault(net, []).append((middle, height))
    print(f"pair: 1 row, {row_width(units, PAIR_LENGTH) / 1000:.2f} um wide")
    return {"left": row["left"], "right": row["right"], "top": row["top"], "rail": row["rail"][1], "buses": buses}


def loads(d, bottom):
    """Six segments along y, p and n in ABBA order with a dummy at each end; returns the lower heads and the top."""
    order = [None, "rl_p", "rl_n", "rl_n", "rl_p", None]
    pitch = LOAD_WIDTH + LOAD_SPACE
    left0 = -(len(order) * pitch - LOAD_SPACE) // 2
    lower, upper = [], []
    for index, device in enumerate(order):
        left = left0 + index * pitch
        pads = resistor(d, device or "rl_dummy", left, bottom, LOAD_WIDTH, LOAD_LENGTH)
        pads.sort(key=lambda pad: pad.bottom)

        # tie each dummy's heads together on met1
        if device is None:
            d.box("met1", pads[0].left, pads[0].bottom, pads[0].right, pads[1].top)
        lower.append((device, pads[0]))
        upper.append(pads[1])
    top = bottom + LOAD_LENGTH + HEADS
    resistor_implants(d, left0, bottom, -left0, top)

    # feed every upper head from the vdd line
    for pad in upper:
        d.stack("met1", "met2", pad.left, pad.bottom, pad.right, pad.top)
    d.box("met2", upper[0].left, upper[0].bottom, upper[-1].right, upper[0].top)
    d.label("met2", "vdd", 0, upper[0].center().y)
    print(f"load resistors: 4 segments and 2 dummies of {LOAD_WIDTH / 1000} x {LOAD_LENGTH / 1000} um")
    return lower, top


def drain_lines(d, lower, y_p, y_n, reach):
    """Drop each lower load head on met1 to its drain line, and run each line out to its side's drain riser."""
    for device, pad in lower:
        if device is None:
            continue
        y = y_p if device == "rl_p" else y_n
        middle = pad.center().x // GRID * GRID
        d.box("met1", middle - 250, y - 250, middle + 250, pad.bottom + 100)
        d.stack("met1", "met2", middle - 250, y - 250, middle + 250, y + 250)
    for side, net, y in ((-1, "drain_p", y_p), (1, "drain_n", y_n)):
        drops = [pad.center().x // GRID * GRID for device, pad in lower if device == f"rl_{net[-1]}"]
        left, right = min(drops + [side * reach]) - 250, max(drops + [side * reach]) + 250
        d.box("met2", left, y - 250, right, y + 250)


def draw_buffer():
    d = Drawing("bqm_lo_buffer")

    # input bias resistors at the bottom, the input caps above them
    coupling_caps(d, CAP_Y, INPUT_CAP, "lo")
    bias_resistors(d, 0, CAP_Y - 200, "vlo_in", "rin", "in")

    # filter in the middle, tail above it, then the pair
    plate, roof, filter_pad = filter_network(d, CAP_Y)
    tail_row = tail(d, plate.top + GAP)
    pair_bottom = tail_row["top"] + 400
    pair_row = pair(d, pair_bottom)

    # loads above the pair, with the two drain lines between
    y_p = pair_row["top"] + 650
    y_n = y_p + 900
    lower, load_top = loads(d, y_n + 250 + 600)
    riser_x = pair_row["right"] + DRAIN_X
    drain_lines(d, lower, y_p, y_n, riser_x)

    # output caps on the sides, their bias resistors over them
    output_y = load_top + 400
    output_bottom = output_y - GAP - 200 - OUTPUT_CAP
    output_caps = coupling_caps(d, output_bottom, OUTPUT_CAP)
    bias_resistors(d, output_y, output_bottom + OUTPUT_CAP + 200, "vlo_cm", "rout", "out")

    # tie the filter cap's lower plate to the tail rail, and its roof and resistor to the tail gate bus
    gate_y, gate_height = tail_row["buses"]["vbn_tail"]
    for side, _ in SIDES:
        left, right = side * STRAP_X - 300, side * STRAP_X + 300
        d.box("met3", left, plate.top - 500, right, tail_row["rail"] + 250)
        d.stack("met1", "met3", left, tail_row["rail"] - 250, right, tail_row["rail"] + 250)
    d.stack("met2", "met4", -500, gate_y - gate_height // 2, 500, gate_y + gate_height // 2)
    d.box("met4", -500, roof.top - 1000, 500, gate_y + gate_height // 2)
    riser = landing(d, filter_pad, "met2")
    d.box("met2", riser.left, riser.bottom, riser.right, gate_y + gate_height // 2)
    d.label("met1", "vss", tail_row["left"] + 1000, tail_row["rail"])

    # bridge the pair's tap rail down to the tail's
    d.box("met1", pair_row["left"], tail_row["rail"], pair_row["right"], pair_row["rail"])

    # run the tail up the middle from the mirror's drain bus to the pair's source bus
    tail_y, tail_height = tail_row["buses"]["tail"]
    (source_y, source_height), = pair_row["buses"]["tail"]
    d.stack("met2", "met3", -400, tail_y - tail_height // 2, 400, tail_y + tail_height // 2)
    d.stack("met2", "met3", -400, source_y - source_height // 2, 400, source_y + source_height // 2)
    d.box("met3", -400, tail_y, 400, source_y)
    d.label("met3", "tail", 0, (tail_y + source_y) // 2 // GRID * GRID)

    # join each side's upper and lower gate buses on a met3 riser outside the row, where the gate port is
    for side, suffix in SIDES:
        net = f"gate_{suffix}"
        x = side * (pair_row["right"] + JOINER_X)
        edge = pair_row["left"] if side < 0 else pair_row["right"]
        ys = []
        for middle, height in pair_row["buses"][net]:
            d.box("met2", min(edge, x - 250), middle - height // 2, max(edge, x + 250), middle + height // 2)
            d.stack("met2", "met3", x - 250, middle - height // 2, x + 250, middle + height // 2)
            ys.append(middle)
        d.box("met3", x - 250, min(ys), x + 250, max(ys))
        middle = (min(ys) + max(ys)) // 2 // GRID * GRID
        d.label("met3", net, x, middle)
        d.gate_risers[net] = [abs(y - middle) for y in ys]

    # take each drain bus out to a riser, up to its drain line and across on met4 to the output cap's roof
    for side, suffix in SIDES:
        net = f"drain_{suffix}"
        x = side * riser_x
        edge = pair_row["left"] if side < 0 else pair_row["right"]
        (middle, height), = pair_row["buses"][net]
        line = y_p if side < 0 else y_n
        d.box("met2", min(edge, x - 400), middle - height // 2, max(edge, x + 400), middle + height // 2)
        d.stack("met2", "met3", x - 400, middle - height // 2, x + 400, middle + height // 2)
        d.box("met3", x - 400, middle, x + 400, line)
        d.stack("met2", "met4", x - 400, line - 250, x + 400, line + 250)
        roof = output_caps[side][1]
        inner = roof.right if side < 0 else roof.left
        d.box("met4", min(x, inner + side * 1000), line - 400, max(x, inner + side * 1000), line + 400)
        d.label("met3", net, x, (middle + line) // 2 // GRID * GRID)

    missing = set(PORTS + PROBED) - labelled(d)
    assert not missing, f"unlabelled ports: {', '.join(sorted(missing))}"
    return d


def gate_resistance(d):
    """Each pair gate net's resistance from its fingers, straps, buses and riser, in ohm."""
    units, fingers, both = gate_units(d)
    figures = {}
    for net in ("gate_p", "gate_n"):
        # a net left without fingers gets no figure, so that a miswired layout still builds for LVS to judge
        if not units[net] or net not in d.gate_risers:
            figures[net] = None
            continue

        # Each bus is fed from the port at the riser's middle through its half of the riser, and is tapped along
        # its length, so it acts as a third of its end-to-end resistance. The upper and lower buses are in parallel.
        buses = [(length, width) for owner, _, length, width, taps in d.gate_buses if owner == net and taps]
        admittance = sum(1.0 / (MET3_OHM * travel / 500 + MET2_OHM * (length + JOINER_X) / width / 3)
                         for travel, (length, width) in zip(d.gate_risers[net], buses))
        total = 1.0 / sum(1.0 / unit for unit in units[net]) + 1.0 / admittance
        figures[net] = (total, fingers[net], both[net])
    return figures


def main():
    d = draw_buffer()
    draw.finish(d, MATCHED, sys.argv, gate_resistance(d))


if __name__ == "__main__":
    main()
