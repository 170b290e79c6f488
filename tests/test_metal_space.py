"""The wide-line spacing rules of the kit's layout rules (M1.e and Mn.e) on every drawn block.

The space beside a metal line wider than a bound, where the two run side by side for more than 1.0 um, must be
at least 0.22 um on Metal1 and 0.24 um on Metal2 to Metal5. The kit's KLayout deck writes these rules as a
separation between the metal and its wide part with KLayout's default shielding, under which a wide line
shields its own wide part: two wide lines that face each other too closely are not flagged, a narrow line
beside a wide one is (the planted pairs below). Here the same separation is taken without shielding. The
values are typed in from the rule values of the kit's DRC deck for M1.e and Mn.e.
"""

from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["tx_core", "lo_buffer", "pa_driver", "rx_mixer"]

# rule, GDS layer, least space, width above which a line is wide, parallel run above which the rule holds (nm)
RULES = [("M1.e", 8, 220, 300, 1000), ("M2.e", 10, 240, 390, 1000), ("M3.e", 30, 240, 390, 1000),
         ("M4.e", 50, 240, 390, 1000), ("M5.e", 67, 240, 390, 1000)]


def wide_line_spaces(metal, space, width, run):
    """Edge pairs closer than space between any of the metal and its parts wider than width, over a run
    longer than run, with no shielding."""
    metal = metal.merged()
    wide = metal.sized(-width // 2).sized(width // 2)
    return metal.separation_check(wide, space, False, db.Region.Projection, None, run + 1, None, False)


def places(pairs):
    """The centre of each space found, in um; a space between two wide lines is found from both sides."""
    return sorted({(pair.bbox().center().x / 1000, pair.bbox().center().y / 1000) for pair in pairs.each()})


@pytest.mark.parametrize("cell", CELLS)
def test_wide_line_space(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.exists(), f"{gds.name} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    found = {}
    for rule, number, space, width, run in RULES:
        pairs = wide_line_spaces(db.Region(top.begin_shapes_rec(layout.layer(number, 0))), space, width, run)
        if pairs.count():
            found[rule] = places(pairs)
    assert not found, f"{cell}: {found}"


def test_reading_finds_a_narrow_space_beside_wide_lines():
    """A Metal2 line 1.19 um wide facing another over 2 um, the shape of a one-finger device's two strips
    run out to their spines: 0.23 um apart is a violation whether the other line is wide (1.19 um) or
    narrow (0.3 um); 0.24 um is not, and neither is a run of 1.0 um or less."""
    def pair(gap, other=1190, length=2000):
        region = db.Region()
        region.insert(db.Box(0, 0, 1190, length))
        region.insert(db.Box(1190 + gap, 0, 1190 + gap + other, length))
        return wide_line_spaces(region, 240, 390, 1000).count()

    assert pair(230) > 0
    assert pair(230, other=300) > 0
    assert pair(240) == 0
    assert pair(240, other=300) == 0
    assert pair(230, length=1000) == 0
