# Gate resistance of the drawn core

from pathlib import Path

import pytest

# the core's layout script and the shared drawing module, on the path from conftest.py
# A missing klayout module fails these imports, so the tests fail rather than skip.
import bqm_core as layout
import draw

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "bqm_gate_res.spice"

POLY, LICON, MCON, VIA = 48.2, 152.0, 9.3, 4.5


@pytest.fixture(scope="module")
def figures():
    return layout.gate_resistance(layout.draw_core())


def netlist_values():
    """Resistor values of bqm_gate_res, keyed by the core-side net."""
    values = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("r"):
            values[words[2].removeprefix("core_")] = float(words[3])
    return values


# single units with known answers

def test_one_finger_fed_at_one_end():
    neck = POLY * 130 / 150
    body = POLY * 10000 / 150
    expected = neck + body / 3 + LICON + MCON + VIA
    assert draw.unit_resistance([(10000, 150)], [(1, 1)], 130) == pytest.approx(expected, rel=1e-12)


def test_one_finger_fed_at_both_ends():
    neck = POLY * 75 / 150
    body = POLY * 5000 / 150
    strap = LICON / 6 + MCON / 6 + VIA
    expected = neck / 2 + body / 12 + strap / 2
    assert draw.unit_resistance([(5000, 150)], [(6, 6), (6, 6)], 75) == pytest.approx(expected, rel=1e-12)


def test_second_finger_halves_the_poly_only():
    strap = LICON / 3 + MCON / 3 + VIA
    one = draw.unit_resistance([(5000, 150)], [(3, 3)], 130) - strap
    two = draw.unit_resistance([(5000, 150)] * 2, [(3, 3)], 130) - strap
    assert two == pytest.approx(one / 2, rel=1e-12)


def test_unequal_straps_in_both_orders():
    forward = draw.unit_resistance([(5000, 150)], [(1, 1), (3, 3)], 75)
    backward = draw.unit_resistance([(5000, 150)], [(3, 3), (1, 1)], 75)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward < draw.unit_resistance([(5000, 150)], [(1, 1), (1, 1)], 75)


# the drawn core

def test_transconductor_and_switch_fingers_are_fed_at_both_ends(figures):
    for net in ("g_p", "g_n", "loi_p", "loi_n", "loq_p", "loq_n"):
        assert figures[net][2], net
    assert figures["g_p"][1] == 96
    assert figures["loi_p"][1] == 8


def test_netlist_carries_the_drawn_figures(figures):
    values = netlist_values()
    assert sorted(values) == ["g_n", "g_p", "loi_n", "loi_p", "loq_n", "loq_p"]
    for net, ohm in values.items():
        assert ohm == pytest.approx(figures[net][0], abs=0.006), net


def test_sides_and_channels_match(figures):
    assert figures["g_p"][0] == pytest.approx(figures["g_n"][0], rel=0.02)
    lo = [figures[net][0] for net in ("loi_p", "loi_n", "loq_p", "loq_n")]
    assert max(lo) - min(lo) < 1e-9


def test_net_without_fingers_has_no_figure(capsys):
    figures = layout.gate_resistance(layout.Drawing("empty"))
    assert set(figures) == set(layout.GATE_NETS)
    assert all(figure is None for figure in figures.values())
    draw.print_gate_resistance(figures)
    assert "  g_p    no drawn finger" in capsys.readouterr().out
