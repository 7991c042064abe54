#!/usr/bin/env python3
"""Layout of div23_tspc, the first 2/3 cell of the divider, for SKY130.

Rule values are those of the SKY130 process design rules (SkyWater open-source PDK
documentation, section Periphery Rules), named as there.
"""

import argparse
from pathlib import Path

import gdstk

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

GRID = 0.005

# rules in um
POLY_WIDTH = 0.15           # poly.1a
POLY_ENDCAP = 0.13          # poly.8, poly past diffusion
POLY_TO_DIFF = 0.075        # poly.4
DIFF_SPACE = 0.27           # difftap.3
LICON_SIZE = 0.17           # licon.1
LICON_SPACE = 0.17          # licon.2
LICON_DIFF_END = 0.06       # licon.5c, diffusion past licon
LICON_TO_GATE = 0.055       # licon.11
LICON_POLY_ENCL = 0.08      # licon.8a
LICON_TAP_END = 0.12        # licon.7
LI_WIDTH = 0.17             # li.1
LI_LICON_END = 0.08         # li.5
LI_PAD_LENGTH = 0.37        # li.6, area 0.0561 at li.1 width
MCON_SIZE = 0.17            # ct.1
MCON_SPACE = 0.19           # ct.2
MET1_WIDTH = 0.14           # m1.1
MET1_SPACE = 0.14           # m1.2
MET1_MCON_SIDE = 0.03       # m1.4
MET1_MCON_END = 0.06        # m1.5
IMPLANT_ENCL = 0.125        # nsd.5a, psd.5a
NWELL_ENCL = 0.18           # difftap.8, difftap.10
NPC_ENCL = 0.1              # licon.15

# slot pitches; a contact and a gate sit far enough apart for li beside li (li.1 0.17,
# li.3 0.17) and for a poly pad beside the next gate (poly.2 0.21)
PITCH = {
    ("g", "c"): 0.36, ("c", "g"): 0.36,
    ("g", "d"): 0.36, ("d", "g"): 0.36,
    ("g", "u"): 0.25, ("u", "g"): 0.25,
    ("c", "d"): 0.2, ("d", "c"): 0.2,
    ("c", "-"): 0.29, ("-", "c"): 0.29,
}

# a contact region wider than the gate beside it steps down 0.1 from that gate's poly
CONTACT_REACH = PITCH[("c", "g")] - POLY_WIDTH / 2 - POLY_TO_DIFF - 0.025
assert PITCH[("c", "g")] - POLY_WIDTH / 2 - LICON_SIZE / 2 >= LICON_TO_GATE

# a pmos slot beside an nmos slot meets it only in the channel, as li beside li or pad beside pad
ACROSS = {("g", "c"): 0.36, ("c", "g"): 0.36, ("c", "c"): 0.36, ("g", "g"): 0.5}

# placement, one row a column: p slot, n slot, each (kind, net, gate width)
# kinds: c contact, g gate, u diffusion between two gates, d diffusion without contact, - empty
# the stacks keep the schematic's order from the output node to the rail
COLUMNS = [
    # modulus output and guard output
    (("c", "mod_out"), ("c", "mod_out")),
    (("g", "mb", 2), ("g", "mb", 1)),             # xm14, xm15
    (("c", "vddd"), ("c", "vssd")),
    (("d", "vddd"), ("g", "clk", 2)),             # xm13
    (("c", "vddd"), ("u", "m_stack5")),
    (("g", "m_eval", 2), ("g", "m_eval", 2)),     # xm11, xm12
    (("c", "mb"), ("c", "mb")),
    (("-",), ("-",)),
    # swallow guard flop
    (("-",), ("c", "m_eval")),
    (("-",), ("g", "m_pre", 2)),                  # xm9
    (("c", "m_eval"), ("u", "m_stack4")),
    (("g", "clk", 1), ("g", "clk", 2)),           # xm8, xm10
    (("c", "vddd"), ("c", "vssd")),
    (("g", "mb", 2), ("g", "mb", 2)),             # xm4, xm7
    (("c", "m_stack1"), ("u", "m_stack3")),
    (("g", "qb", 2), ("g", "qb", 2)),             # xm3, xm6
    (("c", "vddd"), ("u", "m_stack2")),
    (("g", "mod_in", 1), ("g", "mod_in", 2)),     # xm2, xm5
    (("c", "m_stack1"), ("c", "m_pre")),
    (("g", "clk", 2), ("-",)),                    # xm1
    (("c", "m_pre"), ("-",)),
    (("-",), ("-",)),
    # state flop, q_pre stage
    (("c", "vddd"), ("c", "vssd")),
    (("g", "mb", 4), ("g", "mb", 2)),             # xq5, xq9
    (("c", "q_stack1"), ("u", "q_stack4")),
    (("g", "mod_in", 2), ("g", "mod_in", 2)),     # xq4, xq8
    (("c", "vddd"), ("u", "q_stack3")),
    (("g", "p", 4), ("g", "p", 2)),               # xq1, xq7
    (("c", "q_stack1"), ("c", "q_pre")),
    (("g", "q", 4), ("g", "q", 1)),               # xq2, xq6
    (("u", "q_stack2"), ("c", "vssd")),
    (("g", "clk", 4), ("g", "clk", 2)),           # xq3, xq12
    (("c", "q_pre"), ("u", "q_stack5")),
    (("-",), ("g", "q_pre", 2)),                  # xq11
    # state flop, evaluate and output stages
    (("c", "q_eval"), ("c", "q_eval")),
    (("g", "clk", 2), ("-",)),                    # xq10
    (("c", "vddd"), ("c", "vssd")),
    (("d", "vddd"), ("g", "clk", 1)),             # xq15
    (("c", "vddd"), ("u", "q_stack6")),
    (("g", "q_eval", 2), ("g", "q_eval", 1)),     # xq13, xq14
    (("c", "q"), ("c", "q")),
    (("-",), ("-",)),
    # output buffer
    (("c", "qb"), ("c", "qb")),
    (("g", "q", 2), ("g", "q", 1)),               # xo1, xo2
    (("c", "vddd"), ("c", "vssd")),
    (("g", "qb", 4), ("g", "qb", 2)),             # xo3, xo4
    (("c", "out"), ("c", "out")),
]

# channel tracks of first metal, top (next to the pmos row) to bottom
# A net whose pmos contact sits over another net's nmos contact takes the higher track
# (q_stack1 over q_pre, m_stack1 over m_pre).
TRACKS = [
    ["qb"],
    ["clk"],
    ["m_eval", "m_stack1", "p", "q", "out"],
    ["mb", "q_eval"],
    ["mod_out", "mod_in"],
    ["q_stack1"],
    ["m_pre", "q_pre"],
]
TRACK_PITCH = 0.46
PORTS = ["clk", "p", "mod_in", "out", "mod_out", "vddd", "vssd"]


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


def column_x(columns, x_first):
    xs = [x_first]
    for left, right in zip(columns, columns[1:]):
        step = max(PITCH.get((left[row][0], right[row][0]), 0.0) for row in (0, 1))
        across = max(ACROSS.get((left[row][0], right[1 - row][0]), 0.0) for row in (0, 1))
        xs.append(xs[-1] + max(step, across))
    return xs


def slot_widths(columns, row):
    """Diffusion height at each slot: a gate's own width, else the widest gate beside it."""
    widths = []
    for k, column in enumerate(columns):
        kind = column[row][0]
        if kind == "g":
            widths.append(column[row][2])
        elif kind == "-":
            widths.append(0.0)
        else:
            beside = [columns[j][row][2] for j in (k - 1, k + 1)
                      if 0 <= j < len(columns) and columns[j][row][0] == "g"]
            widths.append(max(beside, default=0.0))
    for k, column in enumerate(columns):
        if column[row][0] == "d":
            widths[k] = max(widths[k - 1], widths[k + 1])
    return widths


def track_of(net):
    for index, nets in enumerate(TRACKS):
        if net in nets:
            return index
    return None


def draw(name="div23_tspc"):
    top = Cell(name)
    columns = COLUMNS
    xs = column_x(columns, 0.6)
    width = xs[-1] + 0.6
    widths = {row: slot_widths(columns, row) for row in (0, 1)}

    # vertical plan: vss rail, nmos row (tops aligned), channel, pmos row (bottoms aligned), vdd rail
    tap_height = LICON_SIZE + 2 * LICON_DIFF_END
    vss_tap = IMPLANT_ENCL         # psd.5a: the psdm from the cell's lower edge encloses the tap
    n_top = vss_tap + tap_height + DIFF_SPACE + 0.03 + 2.0
    track_y = [n_top + 0.45 + (len(TRACKS) - 1 - k) * TRACK_PITCH for k in range(len(TRACKS))]
    p_bottom = track_y[0] + 0.45
    p_top = p_bottom + 4.0
    vdd_tap = p_top + DIFF_SPACE + 0.03
    height = vdd_tap + tap_height + 0.095 + 0.18

    def row_band(row, w):
        return (p_bottom, p_bottom + w) if row == 0 else (n_top - w, n_top)

    # diffusion, contacts and li of each row
    gates = {}
    contacts = []
    for row in (0, 1):
        for k, column in enumerate(columns):
            slot = column[row]
            kind = slot[0]
            if kind == "-":
                continue
            x = xs[k]
            y0, y1 = row_band(row, widths[row][k])
            left = xs[k - 1] if k > 0 and columns[k - 1][row][0] != "-" else None
            right = xs[k + 1] if k + 1 < len(columns) and columns[k + 1][row][0] != "-" else None
            if kind == "g":
                top.rect(DIFF, left, y0, right, y1)
                gates.setdefault(k, {})[row] = (slot[1], y0, y1)
            elif kind in ("u", "d"):
                top.rect(DIFF, left, y0, right, y1)
            else:
                reach = LICON_SIZE / 2 + LICON_DIFF_END
                x0 = x - reach if left is None else max(x - CONTACT_REACH, left)
                x1 = x + reach if right is None else min(x + CONTACT_REACH, right)
                top.rect(DIFF, x0, y0, x1, y1)
                count = int((y1 - y0 - 2 * LICON_DIFF_END - LICON_SIZE) // (LICON_SIZE + LICON_SPACE)) + 1
                span = count * LICON_SIZE + (count - 1) * LICON_SPACE
                first = (y0 + y1 - span) / 2
                for i in range(count):
                    yc = first + i * (LICON_SIZE + LICON_SPACE) + LICON_SIZE / 2
                    top.square(LICON, x, yc, LICON_SIZE)
                contacts.append((k, row, slot[1], first - LI_LICON_END, first + span + LI_LICON_END))

    # contacts: to the rail, to the same net straight across, or to the net's track
    rail_y = {"vddd": vdd_tap + tap_height / 2, "vssd": vss_tap + tap_height / 2}
    joined = set()
    for k, row, net, lo, hi in contacts:
        x = xs[k]
        if net in rail_y:
            y_end = rail_y[net]
            top.rect(LI, x - LI_WIDTH / 2, min(lo, y_end), x + LI_WIDTH / 2, max(hi, y_end))
            continue
        other = columns[k][1 - row]
        if other[0] == "c" and other[1] == net:
            if k in joined:
                continue
            joined.add(k)
            n_lo = min(c[3] for c in contacts if c[0] == k and c[1] == 1)
            p_hi = max(c[4] for c in contacts if c[0] == k and c[1] == 0)
            top.rect(LI, x - LI_WIDTH / 2, n_lo, x + LI_WIDTH / 2, p_hi)
            track = track_of(net)
            if track is not None:
                top.square(MCON, x, track_y[track], MCON_SIZE)
            continue
        track = track_of(net)
        assert track is not None, f"no track for {net}"
        ty = track_y[track]
        if row == 0:
            top.rect(LI, x - LI_WIDTH / 2, ty - MCON_SIZE / 2, x + LI_WIDTH / 2, hi)
        else:
            top.rect(LI, x - LI_WIDTH / 2, lo, x + LI_WIDTH / 2, ty + MCON_SIZE / 2)
        top.square(MCON, x, ty, MCON_SIZE)

    # gates: one poly line where both rows share the net, a pad on the net's track
    pad = LICON_SIZE + 2 * LICON_POLY_ENCL
    for k, rows in gates.items():
        x = xs[k]
        nets = {rows[row][0] for row in rows}
        assert len(nets) == 1, f"column {k} has two gate nets"
        net = nets.pop()
        track = track_of(net)
        assert track is not None, f"no track for {net}"
        ty = track_y[track]
        y_hi = rows[0][2] + POLY_ENDCAP if 0 in rows else ty + pad / 2
        y_lo = rows[1][1] - POLY_ENDCAP if 1 in rows else ty - pad / 2
        top.rect(POLY, x - POLY_WIDTH / 2, y_lo, x + POLY_WIDTH / 2, y_hi)
        top.square(POLY, x, ty, pad)
        top.square(LICON, x, ty, LICON_SIZE)
        top.rect(LI, x - LI_WIDTH / 2, ty - LI_PAD_LENGTH / 2, x + LI_WIDTH / 2, ty + LI_PAD_LENGTH / 2)
        top.square(MCON, x, ty, MCON_SIZE)

    # tracks: a minimum-width line of first metal with a pad at each mcon
    ends = MCON_SIZE / 2 + MET1_MCON_END
    half = MCON_SIZE / 2 + MET1_MCON_SIDE
    line = MET1_WIDTH / 2
    stops = {}
    for k, column in enumerate(columns):
        for slot in column:
            if slot[0] in ("c", "g") and track_of(slot[1]) is not None:
                stops.setdefault(slot[1], set()).add(xs[k])
    for index, nets in enumerate(TRACKS):
        ty = track_y[index]
        spans = sorted((min(stops[net]), max(stops[net]), net) for net in nets)
        for (lo, hi, net), following in zip(spans, spans[1:] + [None]):
            lo, hi = lo - ends, hi + ends
            if hi - lo < 0.5:
                centre = (lo + hi) / 2
                lo, hi = centre - 0.25, centre + 0.25
                top.rect(MET1, lo, ty - half, hi, ty + half)
            if following is not None:
                assert following[0] - ends - hi >= 0.14, f"{net} and {following[2]} touch on track {index}"
            top.rect(MET1, lo, ty - line, hi, ty + line)
            pads = []
            for x in sorted(stops[net]):
                if pads and x - ends - pads[-1][1] < MET1_SPACE:
                    pads[-1][1] = x + ends
                else:
                    pads.append([x - ends, x + ends])
            for x0, x1 in pads:
                top.rect(MET1, x0, ty - half, x1, ty + half)
            if net in PORTS:
                top.rect(MET1_PIN, lo, ty - line, hi, ty + line)
                top.label(net, (lo + hi) / 2, ty)

    # a pmos contact reaches down to its track, an nmos contact up to its own; they must not meet
    for k, column in enumerate(columns):
        down = column[0]
        up = column[1]
        if down[0] == "c" and up[0] == "c" and down[1] != up[1]:
            if down[1] in rail_y or up[1] in rail_y:
                continue
            assert track_of(down[1]) < track_of(up[1]), f"column {k}: {down[1]} over {up[1]}"

    # channel poly contacts need the nitride cut
    top.rect(NPC, 0.0, track_y[-1] - pad / 2 - NPC_ENCL, width, track_y[0] + pad / 2 + NPC_ENCL)

    # implants and well
    top.rect(NSDM, 0.0, n_top - 2.0 - IMPLANT_ENCL, width, n_top + IMPLANT_ENCL)
    top.rect(PSDM, 0.0, p_bottom - IMPLANT_ENCL, width, p_top + IMPLANT_ENCL)
    top.rect(PSDM, 0.0, 0.0, width, vss_tap + tap_height + IMPLANT_ENCL)
    top.rect(NSDM, 0.0, vdd_tap - IMPLANT_ENCL, width, height)
    top.rect(NWELL, 0.0, p_bottom - NWELL_ENCL, width, height)

    # rails: tap, licons, li, mcons and first metal along the cell
    for net, y0 in (("vssd", vss_tap), ("vddd", vdd_tap)):
        x0, x1 = 0.3, width - 0.3
        top.rect(TAP, x0, y0, x1, y0 + tap_height)
        yc = y0 + tap_height / 2
        count = int((x1 - x0 - 2 * LICON_TAP_END - LICON_SIZE) // (LICON_SIZE + LICON_SPACE)) + 1
        for i in range(count):
            top.square(LICON, x0 + LICON_TAP_END + LICON_SIZE / 2 + i * (LICON_SIZE + LICON_SPACE), yc, LICON_SIZE)
        top.rect(LI, x0 + LICON_TAP_END - LI_LICON_END, yc - LI_WIDTH / 2, x1 - LICON_TAP_END + LI_LICON_END, yc + LI_WIDTH / 2)
        count = int((x1 - x0 - 0.24 - MCON_SIZE) // (MCON_SIZE + MCON_SPACE)) + 1
        for i in range(count):
            top.square(MCON, x0 + 0.12 + MCON_SIZE / 2 + i * (MCON_SIZE + MCON_SPACE), yc, MCON_SIZE)
        top.rect(MET1, 0.0, yc - 0.24, width, yc + 0.24)
        top.rect(MET1_PIN, 0.0, yc - 0.24, width, yc + 0.24)
        top.label(net, width / 2, yc)

    top.rect(BOUNDARY, 0.0, 0.0, width, height)
    return top.cell, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    cell, width, height = draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    print(f"{args.gds}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
