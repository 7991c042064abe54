"""Implant enclosure of the drawn first divider cell (nsd.5a, psd.5a, 0.125 um).

The kit's KLayout deck holds no implant enclosure rule, and signoff's DRC passes a cell
whose psdm encloses a tap by 0.095 um, so this test stands in for the rule.
"""

import gdstk
import pytest

from layout import div23_tspc as cell

RULE = 0.125


def _layer(shape_cell, layer):
    return [p for p in shape_cell.polygons if (p.layer, p.datatype) == layer]


def _misses(shape_cell):
    """Each diffusion or tap that its implant does not enclose by the rule, with its implant's name."""
    nwell = _layer(shape_cell, cell.NWELL)
    implants = {"nsdm": _layer(shape_cell, cell.NSDM), "psdm": _layer(shape_cell, cell.PSDM)}
    misses = []
    for layer, in_well, outside in ((cell.DIFF, "psdm", "nsdm"), (cell.TAP, "nsdm", "psdm")):
        for shape in _layer(shape_cell, layer):
            implant = in_well if gdstk.boolean(shape, nwell, "and", precision=1e-4) else outside
            grown = gdstk.offset(shape, RULE - 1e-4, join="miter", precision=1e-4)
            left = gdstk.boolean(grown, implants[implant], "not", precision=1e-4)
            if left:
                misses.append((implant, shape.bounding_box()))
    return misses


def test_every_diffusion_and_tap_is_enclosed_by_its_implant():
    drawn, _, _ = cell.draw()
    assert _misses(drawn) == []


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
def test_a_short_implant_reads_as_a_miss(implant):
    """Known answer: with one rail's implant ending 0.095 um past its tap, the cell fails."""
    drawn, _, _ = cell.draw()
    layer = cell.PSDM if implant == "psdm" else cell.NSDM
    taps = sorted(_layer(drawn, cell.TAP), key=lambda p: p.bounding_box()[0][1])
    implants = sorted(_layer(drawn, layer), key=lambda p: p.bounding_box()[0][1])
    if implant == "psdm":
        tap, rail = taps[0], implants[0]
    else:
        tap, rail = taps[-1], implants[-1]
    (x0, y0), (x1, y1) = rail.bounding_box()
    if implant == "psdm":
        y0 = tap.bounding_box()[0][1] - 0.095
    else:
        y1 = tap.bounding_box()[1][1] + 0.095
    drawn.remove(rail)
    drawn.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    assert [miss[0] for miss in _misses(drawn)] == [implant]
