# Gate resistance of the drawn LO buffer pair

from pathlib import Path

import pytest

# the LO buffer's layout script and the shared drawing module, on the path from conftest.py
import bqm_lo_buffer as layout
import draw

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "bqm_lo_gate_res.spice"

POLY, LICON, MCON, VIA = 48.2, 152.0, 9.3, 4.5


@pytest.fixture(scope="module")
def drawing():
    return layout.draw_buffer()


@pytest.fixture(scope="module")
def figures(drawing):
    return layout.gate_resistance(drawing)


def netlist_values():
    """Resistor values of bqm_lo_gate_res, keyed by the gate-side net."""
    values = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("r"):
            values[words[2]] = float(words[3])
    return values


# one pair unit with a known answer

def test_pair_unit_by_hand():
    neck = POLY * 75 / 150
    finger = neck / 2 + POLY * 5000 / 150 / 12
    strap = LICON / 6 + MCON / 3 + VIA
    expected = finger / 2 + strap / 2
    assert draw.unit_resistance([(5000, 150)] * 2, [(6, 3), (6, 3)], 75) == pytest.approx(expected, rel=1e-12)


def test_drawn_pair_units_match_the_hand_case(drawing):
    units, fingers, both = draw.gate_units(drawing)
    for net in ("gate_p", "gate_n"):
        assert len(units[net]) == 2, net
        for unit in units[net]:
            assert unit == pytest.approx(draw.unit_resistance([(5000, 150)] * 2, [(6, 3), (6, 3)], 75), rel=1e-12)


# the drawn pair

def test_pair_fingers_are_fed_at_both_ends(figures):
    for net in ("gate_p", "gate_n"):
        ohm, count, both = figures[net]
        assert count == 4, net
        assert both, net


def test_sides_match(figures):
    assert figures["gate_p"][0] == pytest.approx(figures["gate_n"][0], rel=1e-9)


def test_buses_and_risers_add_little(drawing, figures):
    units, _, _ = draw.gate_units(drawing)
    fingers_alone = 1.0 / sum(1.0 / unit for unit in units["gate_p"])
    assert 0 < figures["gate_p"][0] - fingers_alone < 1.0


def test_netlist_carries_the_drawn_figures(figures):
    values = netlist_values()
    assert sorted(values) == ["gate_n", "gate_p"]
    for net, ohm in values.items():
        assert ohm == pytest.approx(figures[net][0], abs=0.006), net


def test_net_without_fingers_has_no_figure():
    figures = layout.gate_resistance(layout.Drawing("empty"))
    assert figures == {"gate_p": None, "gate_n": None}


def test_centroids_hold(drawing):
    assert draw.check_centroids(drawing, layout.MATCHED) == []
