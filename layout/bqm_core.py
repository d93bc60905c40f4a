# bqm_core layout

import sys
from collections import defaultdict

import klayout.db as db

import draw
from draw import (GRID, MET2_OHM, MET3_OHM, ONE_END, ROW_GAP, Gates, gate_units, mim, mos_row,
                  point_symmetric, resistor, resistor_implants, row_width, units_for)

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


class Drawing(draw.Drawing):
    """A drawing with the core's trunk columns, which each net's rows join at the cell's sides."""

    def __init__(self, name):
        super().__init__(name)
        self.joints = defaultdict(list)
        self.labels = {}

    def join(self, net, side, layer, edge, y, height):
        """Run a wire from x = edge out to the net's trunk on one side and drop onto it."""
        x = column_x(COLUMNS[net], side)
        half = max(TRUNK_WIDTHS.get(net, 500), 500) // 2
        far = x - half if side == "left" else x + half
        self.land(net, side, layer, edge, x, half, far, y, height)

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


# core placement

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


# gate resistance
GATE_NETS = ["g_p", "g_n", "loi_p", "loi_n", "loq_p", "loq_n", "li_p", "li_n", "lq_p", "lq_n", "vbn", "vbleed"]


def gate_resistance(d):
    """Each gate net's resistance from the drawn fingers, straps, gate buses and trunks, in ohm."""
    units, fingers, both = gate_units(d)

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


MATCHED = {
    "transconductors": ["gm_ip", "gm_in", "gm_qp", "gm_qn"],
    "switches": [f"sw_{channel}{index}" for channel in "iq" for index in range(1, 5)],
    "bleeds": ["bl_ip", "bl_in", "bl_qp", "bl_qn"],
    "load resistors": ["rl_ip", "rl_in", "rl_qp", "rl_qn"],
    "followers": ["fo_ip", "fo_in", "fo_qp", "fo_qn"],
    "sinks": ["sk_ip", "sk_in", "sk_qp", "sk_qn"],
    "gate resistors": ["rg_p", "rg_n"],
}


def main():
    d = draw_core()
    draw.finish(d, MATCHED, sys.argv, gate_resistance(d))


if __name__ == "__main__":
    main()
