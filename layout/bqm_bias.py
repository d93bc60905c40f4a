# bqm_bias layout

import sys
from collections import defaultdict

import klayout.db as db

import draw
from draw import GRID, ROW_GAP, mim, mos_row, resistor, resistor_implants, row_width

# trunk columns, inner to outer
# vbleed and vdd sit outermost on the right, where the tall bleed reference joins them from outside the channel.
LEFT = ["vss", "vdd", "vbn", "vbp", "vgm", "vlo_cm", "vlo_in", "vlo_rep", "vrep", "vrep2", "vlb"]
RIGHT = ["vss", "en", "en_b", "vgx", "vlr", "vdd", "vbleed"]
TRUNK_WIDTHS = {"vss": 1000, "vdd": 1000}
HALF_WIDTH = 19700
CHANNEL_GAP = 1000

PORTS = ["vdd", "vss", "vbn", "en", "vbleed", "vgm", "vlo_cm", "vlo_in"]
PROBED = ["vbp", "vrep", "vgx"]

MATCHED = {
    "nfet mirror": ["XM1", "XM2", "XM11"],
    "pfet mirror": ["XM3", "XM4", "XM6", "XM8", "XM13"],
}


def sides(net):
    return ["left"] * (net in LEFT) + ["right"] * (net in RIGHT)


def column_x(net, side):
    columns = LEFT if side == "left" else RIGHT
    x = HALF_WIDTH + CHANNEL_GAP
    for name in columns[:columns.index(net)]:
        x += TRUNK_WIDTHS.get(name, 500) + 400
    x += TRUNK_WIDTHS.get(net, 500) // 2
    return -x if side == "left" else x


def channel_edge():
    return column_x(RIGHT[-1], "right") + TRUNK_WIDTHS.get(RIGHT[-1], 500) // 2


class Drawing(draw.Drawing):
    """A drawing whose rows join each net's trunk in a channel on either side of the device column."""

    def __init__(self, name):
        super().__init__(name)
        self.joints = defaultdict(list)

    def join(self, net, side, layer, edge, y, height):
        """Run a wire from x = edge to the net's trunk on one side and drop onto it."""
        x = column_x(net, side)
        half = TRUNK_WIDTHS.get(net, 500) // 2
        far = x - half if edge < x else x + half
        self.land(net, side, layer, edge, x, half, far, y, height)

    def trunks(self):
        for (net, side), spans in self.joints.items():
            x, half = column_x(net, side), TRUNK_WIDTHS.get(net, 500) // 2
            self.box("met3", x - half, min(low for low, _ in spans), x + half, max(high for _, high in spans))

    def trunk_middle(self, net):
        side = sides(net)[0]
        spans = self.joints[net, side]
        middle = (min(low for low, _ in spans) + max(high for _, high in spans)) // 2
        return column_x(net, side), middle // GRID * GRID


# device rows

def dummied(rail, *units):
    dummy = (None, 1, [rail, rail], rail)
    return [dummy, *units, dummy]


def row(d, kind, y, length, width, units, sd_buses, gate_buses, rail, title, x0=None):
    """One row centred on x = 0, or starting at x0 beyond the right channel, joined to its trunks; returns its top."""
    outside = x0 is not None
    if not outside:
        x0 = -row_width(units, length) // 2 // GRID * GRID
    drawn = mos_row(d, kind, x0, y, length, width, units, sd_buses, gate_buses, rail)
    for layer, (net, middle, height) in [("met1", drawn["rail"])] + [("met2", bus) for bus in drawn["buses"]]:
        for side in ["right"] if outside else sides(net):
            edge = drawn["right"] if side == "right" and not outside else drawn["left"]
            d.join(net, side, layer, edge, middle, height)
    print(f"{title}: {row_width(units, length) / 1000:.2f} um wide")
    return drawn["top"]


def next_row(top):
    return top + ROW_GAP + 895


def switch(d, y, width, device, drain, gate, title):
    """One 0.15 um nfet finger between dummies, with its source on vss."""
    units = dummied("vss", (device, 1, ["vss", drain], gate))
    return row(d, "n", y, 150, width, units, [drain], [gate], "vss", title)


def nfet_mirror(d, y):
    """The reference diode between its mirrors, one 12 um finger a unit."""
    units = {"XM1": ["vss", "vbn"], "XM2": ["vss", "vbp"], "XM11": ["vss", "vbleed"]}
    order = ["XM1", "XM2", "XM11", "XM2", "XM1"]
    fingers = dummied("vss", *[(name, 1, units[name], "vbn") for name in order])
    return row(d, "n", y, 500, 12000, fingers, ["vbn", "vbp", "vbleed"], ["vbn"], "vss", "nfet mirror")


def pfet_mirror(d, y):
    """Two rows of single 5 um fingers, the second the first read backwards, so every centroid is the array's."""
    drains = {"XM3": "vbp", "XM4": "vgm", "XM6": "vlo_cm", "XM8": "vlo_in", "XM13": "vlo_rep"}
    first = ["XM6", "XM3", "XM6", "XM4", "XM6", "XM8", "XM6", "XM4", "XM3", "XM6", "XM8", "XM4",
             "XM13", "XM6", "XM3", "XM8", "XM6", "XM4", "XM6", "XM8", "XM3", "XM4", "XM6", "XM6"]
    sd_buses = [["vbp", "vgm", "vlo_cm", "vlo_in", "vlo_rep"], ["vlo_rep", "vlo_in", "vlo_cm", "vgm", "vbp"]]
    for index, order in enumerate((first, list(reversed(first)))):
        fingers = dummied("vdd", *[(name, 1, ["vdd", drains[name]], "vbp") for name in order])
        top = row(d, "p", y, 500, 5000, fingers, sd_buses[index], ["vbp"], "vdd", f"pfet mirror row {index + 1}")
        y = next_row(top)
    return top


def resistors(d, bottom):
    """The replica resistors lying along x, each head joined to the channel on its own side."""
    segments = [("XR1A", 2850, 20600, "vrep", "vss"), ("XR1B", 2850, 20600, "vrep", "vss"),
                ("XR3", 690, 25000, "vrep2", "vss"),
                ("XR2A", 2850, 34500, "vlb", "vlr"), ("XR2B", 2850, 34500, "vlb", "vlr")]
    y = bottom + 200
    longest = max(length for *_, length, _, _ in segments) + 4160
    for device, width, length, left_net, right_net in segments:
        span = length + 4160

        # draw the segment along y, then turn it a quarter to lie along x
        d.trans = db.Trans(db.Trans.R90, db.Vector(0, 0))
        pads = resistor(d, device, y, -span // 2, width, length)
        d.trans = db.Trans()

        centre = y + width // 2
        height = min(width - 100, 1000) // 10 * 10
        for pad, side, net in zip(sorted(pads, key=lambda pad: pad.left), ("left", "right"), (left_net, right_net)):
            d.stack("met1", "met2", pad.left, pad.bottom, pad.right, pad.top)
            d.join(net, side, "met2", pad.left if side == "left" else pad.right, centre, height)
        y += width + 600
    top = y - 600
    resistor_implants(d, -longest // 2, bottom + 200, longest // 2, top)
    print(f"replica resistors: {len(segments)} segments, {longest / 1000:.2f} um long")
    return top + 200


def bleed_reference(d):
    """XM12 stands in its own column beyond the right channel, with tap columns along its 60 um finger."""
    dummy = (None, 1, ["vdd", "vdd"], "vdd")
    units = [None, dummy, ("XM12", 1, ["vdd", "vbleed"], "vbleed"), dummy, None]
    x0 = channel_edge() + 1500
    return row(d, "p", 895, 500, 60000, units, ["vbleed"], ["vbleed"], "vdd", "bleed reference", x0=x0)


def capacitors(d, bottom, top):
    """The three decoupling caps over the device column, top plates to the left and bottom plates to the right."""
    size, gap = 30000, 1600
    y = ((bottom + top) // 2 + (3 * size + 2 * gap) // 2) // GRID * GRID
    for net in ("vlo_in", "vlo_cm", "vgm"):
        y -= size
        plate, roof = mim(d, -size // 2, y, size)
        low, high = y + size // 4, y + 3 * size // 4

        # bring the bottom plate up to met4 on a tab beside it
        d.box("met3", plate.right, low - 750, plate.right + 1000, low + 750)
        d.stack("met3", "met4", plate.right + 100, low - 750, plate.right + 1000, low + 750)
        d.join("vss", "right", "met4", plate.right + 1000, low, 1500)
        d.join(net, "left", "met4", roof.left, high, 1500)
        y -= gap
    print(f"capacitors: 3 of {size / 1000:.0f} x {size / 1000:.0f} um over the device column")


def draw_bias():
    d = Drawing("bqm_bias")

    # stack the rows upward: reference, switches, slice, replicas, pfet mirror
    y = 895
    y = next_row(nfet_mirror(d, y))
    y = next_row(switch(d, y, 4000, "XMSD", "vbn", "en_b", "reference diversion"))
    y = next_row(switch(d, y, 1000, "XMEN_N", "en_b", "en", "enable inverter, nfet"))
    y = next_row(switch(d, y, 1000, "XMSR", "vlo_rep", "en_b", "replica gate switch"))
    slice_units = dummied("vss", ("XM10", 6, ["vss", "vgx"] * 3 + ["vss"], "vgm"),
                          ("XMSI", 4, ["vss", "vlr"] * 2 + ["vss"], "vlo_rep"))
    top = row(d, "n", y, 150, 5000, slice_units, ["vgx", "vlr"], ["vgm", "vlo_rep"], "vss", "slice and diode switch")
    top = resistors(d, top + 1500)
    y = top + 1500 + 895
    y = next_row(row(d, "n", y, 500, 5000, dummied("vss", ("XM9", 2, ["vlb", "vlo_in", "vlb"], "vlo_in")),
                     ["vlb", "vlo_in"], ["vlo_in"], "vss", "LO input diode"))
    y = next_row(row(d, "n", y, 150, 2000, dummied("vss", ("XM14", 1, ["vrep2", "vlo_rep"], "vlo_rep"),
                                                  ("XMSC", 1, ["vss", "vlo_cm"], "en_b")),
                     ["vrep2", "vlo_rep", "vlo_cm"], ["vlo_rep", "en_b"], "vss", "replica gate diode and switch"))
    replica = dummied("vss", ("XM7", 2, ["vrep", "vlo_cm", "vrep"], "vlo_cm"), ("XM5", 1, ["vgx", "vgm"], "vlo_rep"))
    y = next_row(row(d, "n", y, 150, 10000, replica, ["vrep", "vlo_cm", "vgx", "vgm"], ["vlo_cm", "vlo_rep"], "vss",
                     "switch replica and slice switch"))
    y = next_row(pfet_mirror(d, y))
    enable = dummied("vdd", ("XMEN_P", 1, ["vdd", "en_b"], "en"), ("XMSP", 1, ["vdd", "vbp"], "en"))
    top = row(d, "p", y, 150, 2000, enable, ["en_b", "vbp"], ["en"], "vdd", "enable inverter and mirror switch")
    bleed_reference(d)
    capacitors(d, 0, top)

    # draw the trunks and label the ports and probed nets on them
    d.trunks()
    for net in PORTS + PROBED:
        x, y = d.trunk_middle(net)
        d.label("met3", net, x, y)
    return d


def main():
    d = draw_bias()
    # The bias gates carry DC alone, so their fingers and straps are printed and none enters the netlist.
    draw.finish(d, MATCHED, sys.argv, draw.finger_resistance(d), "the drawn poly and contacts, buses and trunks not counted")


if __name__ == "__main__":
    main()
