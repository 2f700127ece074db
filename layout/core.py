# descurve_core drawn with IHP's PCells: klayout -zz -r layout/core.py (KLAYOUT_PATH at the kit's klayout)
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "ip"))
import resistor_units

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Substrate": (40, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle in um on a named layer."""
    cell.shapes(layer(cell.layout(), name)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, name, text, x, y):
    """A port label on a metal's own layer, datatype 25."""
    number, _ = LAYERS[name]
    cell.shapes(cell.layout().layer(number, LABEL_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


_variants = {}


def pcell(layout, name, **parameters):
    """One variant of an SG13_dev PCell, made once. Sizes as strings ('2u'), via counts as ints."""
    key = (id(layout), name, tuple(sorted(parameters.items())))
    if key not in _variants:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise SystemExit(f"SG13_dev has no PCell {name}")
        _variants[key] = cell
    return _variants[key]


def place(parent, child, x, y, rotation=0, mirror=False):
    """An instance of child with its origin at (x, y) um; rotation in degrees, mirror about x."""
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation // 90, mirror, db.DVector(x, y))))


def via(parent, bottom, top, x, y, columns=1, rows=1):
    """The kit's via_stack from one metal to another, centred at (x, y)."""
    place(parent, pcell(parent.layout(), "via_stack", b_layer=bottom, t_layer=top,
                        vn_columns=columns, vn_rows=rows), x, y)


# EMITTER ARRAY AND CURVATURE GENERATOR
# EMITTER ARRAY GRID
# At this pitch the substrate rings of neighbouring npn13G2 coincide, so the array shares one ring grid.
NPN_PITCH_X, NPN_PITCH_Y = 5.8, 6.21
TILE_COLUMNS, TILE_ROWS = 8, 4            # one tile of ip/kuijk.spice; Q1 the centre tile of 3 x 3
NPN_COLUMNS, NPN_ROWS = 3 * TILE_COLUMNS + 2, 3 * TILE_ROWS + 2    # active devices inside a ring of dummies
Q3_ROWS = range(TILE_ROWS + 1, 2 * TILE_ROWS + 1)    # Q3 replica in one more column, beside the centre rows
ARRAY_X0, ARRAY_Y0 = 8.0, 8.5                 # centre of the bottom-left dummy
VSS_BUS = (2.0, 3.0)                  # VSS bus on Metal1
VA_Y, C2_Y = 1.75, 2.55           # collector lines on Metal2, above each device's centre

# NL COLUMN
# (name, kind, w, l, drain, gate, source); bottom to top, one device a row
NMOS = [
    ("S1", "nmosHV", 1, 1, "IMP", "PD_HV", "VSS"), ("S5", "nmosHV", 1, 1, "follow", "PD_HV", "VSS"),
    ("S6", "nmosHV", 1, 1, "vbe", "PD_HV", "VSS"), ("S7", "nmosHV", 1, 1, "kdrain", "PD_HV", "VSS"),
    ("S8", "nmosHV", 1, 1, "sink", "PD_HV", "VSS"),
    ("MO1", "nmosHV", 1, 10, "INL_SINK", "sink", "VSS"), ("MO2", "nmosHV", 1, 10, "INL_SINK", "sink", "VSS"),
    ("MY1", "nmosHV", 1, 10, "sink", "sink", "VSS"), ("MO3", "nmosHV", 1, 10, "INL_SINK", "sink", "VSS"),
    ("MY2", "nmosHV", 1, 10, "sink", "sink", "VSS"), ("MO4", "nmosHV", 1, 10, "INL_SINK", "sink", "VSS"),
    ("MO5", "nmosHV", 1, 10, "INL_SINK", "sink", "VSS"),
    ("MI1", "nmosHV", 1, 20, "IMP", "IMP", "VSS"), ("MI2", "nmosHV", 1, 20, "IMP", "IMP", "VSS"),
    ("MK1", "nmosHV", 1, 20, "kdrain", "IMP", "VSS"), ("MI3", "nmosHV", 1, 20, "IMP", "IMP", "VSS"),
    ("MI4", "nmosHV", 1, 20, "IMP", "IMP", "VSS"), ("MA", "nmosHV", 1, 20, "ptat", "IMP", "VSS"),
    ("MI5", "nmosHV", 1, 20, "IMP", "IMP", "VSS"), ("MI6", "nmosHV", 1, 20, "IMP", "IMP", "VSS"),
    ("MK2", "nmosHV", 1, 20, "kdrain", "IMP", "VSS"), ("MI7", "nmosHV", 1, 20, "IMP", "IMP", "VSS"),
    ("MI8", "nmosHV", 1, 20, "IMP", "IMP", "VSS"),
    ("F1", "nmosHV", 4, 2, "follow", "follow", "vbe"), ("F2", "nmosHV", 4, 2, "ctat", "follow", "force"),
    ("KC", "nmosHV", 4, 1, "compare", "follow", "kdrain"),
]
PMOS = [
    ("S2", "pmosHV", 1, 1, "ptat", "PDB_HV", "VDD"), ("S3", "pmosHV", 1, 1, "ctat", "PDB_HV", "VDD"),
    ("S4", "pmosHV", 1, 1, "compare", "PDB_HV", "VDD"),
    ("PA1", "pmosHV", 1, 10, "ptat", "ptat", "VDD"), ("PB1", "pmosHV", 1, 10, "vbe", "ptat", "VDD"),
    ("PS1", "pmosHV", 1, 10, "follow", "ptat", "VDD"), ("PS2", "pmosHV", 1, 10, "ctat", "ptat", "VDD"),
    ("PS3", "pmosHV", 1, 10, "compare", "ptat", "VDD"), ("PB2", "pmosHV", 1, 10, "vbe", "ptat", "VDD"),
    ("PA2", "pmosHV", 1, 10, "ptat", "ptat", "VDD"),
    ("PC", "pmosHV", 2, 10, "ctat", "ctat", "VDD"), ("PD", "pmosHV", 2, 10, "follow", "ctat", "VDD"),
    ("PE", "pmosHV", 2, 10, "compare", "ctat", "VDD"),
    ("PX", "pmosHV", 2, 10, "compare", "compare", "VDD"), ("PY", "pmosHV", 2, 10, "sink", "compare", "VDD"),
]
NL_BUNDLE = ["VDD", "IMP", "INL_SINK", "PD_HV", "PDB_HV", "ptat", "kdrain", "follow", "ctat", "compare", "sink", "vbe"]
NL_LEFT = ["vbe", "kdrain", "force"]
NL_TRACK = 0.6


def npn(cell, x, y, dummy):
    """One npn13G2 with base strapped to collector and a collector riser."""
    place(cell, pcell(cell.layout(), "npn13G2", Nx="1"), x, y)
    rect(cell, "Metal1", x - 0.925, y - 1.26, x - 0.625, y + 1.25)      # base to collector
    rect(cell, "Metal1", x + 0.55, y + 1.01, x + 0.85, y + 2.8)         # riser to the Metal2 lines
    if dummy:
        rect(cell, "Metal1", x - 2.75, y - 1.26, x - 0.975, y - 1.02)   # base to the VSS ring


def ring_column(cell, x, y1, y2, bottom=None):
    """Contacts and Metal1 on a vertical run of the shared substrate ring (LU.d1)."""
    rect(cell, "Metal1", x - 0.15, y1 if bottom is None else bottom, x + 0.15, y2)
    y = y1 + 0.17
    while y + 0.16 <= y2 - 0.12:
        rect(cell, "Cont", x - 0.08, y, x + 0.08, y + 0.16)
        y += 0.36


def nl_mos(cell, kind, w, l, x, y):
    """A MOS with its gate contacted over the drain end; returns where the source, drain and gate jumpers start."""
    place(cell, pcell(cell.layout(), kind, w=f"{w:g}u", l=f"{l:g}u", ng="1"), x, y)
    gx = x + l + 0.19
    rect(cell, "GatPoly", gx - 0.15, y + w, gx + 0.15, y + w + 0.48)
    rect(cell, "Cont", gx - 0.08, y + w + 0.25, gx + 0.08, y + w + 0.41)
    return x + 0.23, x + l + 0.45, gx - 0.13


def draw_array(layout):
    cell = layout.create_cell("descurve_array")
    xs = [ARRAY_X0 + i * NPN_PITCH_X for i in range(NPN_COLUMNS + 1)]
    ys = [ARRAY_Y0 + j * NPN_PITCH_Y for j in range(NPN_ROWS)]
    pins = {}

    def pad(net, x, y, width=1.0):
        """A Metal3 pin pad from the bottom edge up to a via stack from Metal1 at (x, y)."""
        via(cell, "Metal1", "Metal3", x, y, 2, 2)
        box = db.DBox(x - width / 2, 0, x + width / 2, y + 0.31)
        rect(cell, "Metal3", box.left, box.bottom, box.right, box.top)
        pins.setdefault(net, []).append(box)

    # EMITTER ARRAY
    # Q1 is the centre tile, Q2 the eight around it; every device gets the same metal.
    va_trunk, c2_trunk = ARRAY_X0 - 4.0, ARRAY_X0 - 6.6
    for j, y in enumerate(ys):
        for i in range(NPN_COLUMNS):
            x = xs[i]
            dummy = i in (0, NPN_COLUMNS - 1) or j in (0, NPN_ROWS - 1)
            npn(cell, x, y, dummy)
            if not dummy:
                q1 = TILE_COLUMNS < i <= 2 * TILE_COLUMNS and TILE_ROWS < j <= 2 * TILE_ROWS
                via(cell, "Metal1", "Metal2", x + 0.7, y + (VA_Y if q1 else C2_Y))
        right = xs[NPN_COLUMNS] + 2.9 if j in Q3_ROWS else xs[NPN_COLUMNS - 1] + 2.9
        rect(cell, "Metal2", xs[0] - 3.05, y - 0.785, right + 0.15, y + 0.77)
        rect(cell, "Metal2", va_trunk - 0.2, y + VA_Y - 0.2, xs[-2] + 2.0, y + VA_Y + 0.2)
        rect(cell, "Metal2", c2_trunk - 0.2, y + C2_Y - 0.2, xs[-2] + 2.0, y + C2_Y + 0.2)
        via(cell, "Metal1", "Metal2", va_trunk, y + VA_Y)
        via(cell, "Metal1", "Metal2", c2_trunk, y + C2_Y)
    for x in xs:
        ring_column(cell, x - 2.9, ys[0] - 3.13, ys[-1] + 3.58, VSS_BUS[0])
        for y in ys:
            via(cell, "Metal1", "Metal2", x - 2.9, y)

    # Q3 REPLICA
    q3 = xs[NPN_COLUMNS]
    ring_column(cell, q3 + 2.9, ys[Q3_ROWS[0]] - 3.13, ys[Q3_ROWS[-1]] + 3.58)
    for j in Q3_ROWS:
        npn(cell, q3, ys[j], False)
        via(cell, "Metal1", "Metal2", q3 + 2.9, ys[j])
        via(cell, "Metal1", "Metal2", q3 + 0.7, ys[j] + C2_Y)

    # COLLECTOR TRUNKS
    rect(cell, "Metal1", va_trunk - 0.2, 1.0, va_trunk + 0.2, ys[-1] + VA_Y + 0.2)
    rect(cell, "Metal1", c2_trunk - 0.2, 1.0, c2_trunk + 0.2, ys[-1] + C2_Y + 0.2)
    pad("VA", va_trunk, 1.0)
    pad("C2", c2_trunk, 1.0)

    # NL COLUMN
    # Sources go left to the tie rail or a left track, drains and gates right to the bundle.
    rail = q3 + 4.2
    mos_left = rail + 3.4
    tracks = {"left": {net: rail + 1.6 + k * NL_TRACK for k, net in enumerate(NL_LEFT)},
              "bundle": {net: mos_left + 21.4 + k * NL_TRACK for k, net in enumerate(NL_BUNDLE)}}
    taps = {side: {net: [] for net in nets} for side, nets in tracks.items()}

    def tap(side, net, x, y, height=0.3, contact=True):
        """A Metal1 jumper from x to a track, centred at y, with its via."""
        track = tracks[side][net]
        rect(cell, "Metal1", min(x, track - 0.2), y - height / 2, max(x, track + 0.2), y + height / 2)
        taps[side][net].append((y, contact))

    def column(devices, y, tie):
        for name, kind, w, l, drain, gate, source in devices:
            xsource, xdrain, xgate = nl_mos(cell, kind, w, l, mos_left, y)
            tap("bundle", drain, xdrain, y + w / 2)
            tap("bundle", gate, xgate, y + w + 0.33, 0.26)
            if source == tie:
                rect(cell, "Metal1", rail + 0.5, y + w / 2 - 0.15, xsource, y + w / 2 + 0.15)
            else:
                tap("left", source, xsource, y + w / 2)
            y += w + 1.0
        return y

    # NMOS, tied by a ptap rail
    nmos_bottom = 7.6
    nmos_top = column(NMOS, nmos_bottom, "VSS")
    # a second rail right of the bundle: the 20 um devices reach 23 um from the left one (LU.b)
    right_rail = tracks["bundle"][NL_BUNDLE[-1]] + 1.2
    for x in (rail, right_rail):
        place(cell, pcell(layout, "ptap1", w="1u", l=f"{nmos_top - 1.0 - nmos_bottom:.2f}u"), x, nmos_bottom)
        rect(cell, "Metal1", x + 0.08, VSS_BUS[0], x + 0.92, nmos_bottom + 1.0)
    rect(cell, "ThickGateOx", mos_left - 0.27, nmos_bottom - 0.52, mos_left + 21.0, nmos_top - 0.48)
    for j in Q3_ROWS:
        y = ys[j] + C2_Y
        rect(cell, "Metal2", q3 + 0.55, y - 0.2, tracks["left"]["vbe"], y + 0.2)
        taps["left"]["vbe"].append((y, False))

    # left tracks to the bundle, between the NMOS and the PMOS
    for k, net in enumerate(["vbe", "kdrain"]):
        y = nmos_top + 0.2 + k * 0.6
        tap("left", net, tracks["bundle"][net], y)
        taps["bundle"][net].append((y, True))

    # PMOS in one NWell, tied by an ntap rail
    pmos_bottom = nmos_top + 3.0
    pmos_top = column(PMOS, pmos_bottom, "VDD")
    place(cell, pcell(layout, "ntap1", w="1u", l=f"{pmos_top - 1.0 - pmos_bottom:.2f}u"), rail, pmos_bottom)
    rect(cell, "NWell", rail - 0.5, pmos_bottom - 0.62, mos_left + 11.3, pmos_top - 0.38)
    rect(cell, "ThickGateOx", mos_left - 0.62, pmos_bottom - 0.62, mos_left + 11.3, pmos_top - 0.38)
    rect(cell, "pSD", mos_left - 0.18, pmos_bottom - 0.4, mos_left + 10.86, pmos_top - 0.6)

    # VDD link and Rctat, its force end at the top
    y_vdd, y_force = pmos_top + 0.2, pmos_top + 0.8
    rect(cell, "Metal1", rail + 0.08, pmos_top - 1.2, rail + 0.92, y_vdd + 0.15)
    tap("bundle", "VDD", rail + 0.5, y_vdd)
    rctat = pcell(layout, "rppd", w="1u", l="48u", b="79")
    turn = db.DTrans(3, False, db.DVector(right_rail + 3.5, y_force + 0.5))
    place(cell, rctat, turn.disp.x, turn.disp.y, rotation=270)
    low, high = sorted((turn * s.dbox for s in rctat.shapes(layer(layout, "Metal1")).each()), key=lambda b: b.bottom)
    tap("left", "force", high.right, y_force)
    rect(cell, "Metal1", low.left, VSS_BUS[0], low.right, low.top)

    # VSS VSS_BUS AND NL PINS
    rect(cell, "Metal1", xs[0] - 3.05, VSS_BUS[0], low.right + 12.0, VSS_BUS[1])
    for x in (xs[1], xs[NPN_COLUMNS // 2], xs[NPN_COLUMNS - 2], low.right + 10.0):
        pad("VSS", x, sum(VSS_BUS) / 2, 2.0)
    for k, net in enumerate(["IMP", "INL_SINK", "PD_HV", "PDB_HV"]):
        x, y = mos_left + 1.0 + 2.6 * k, 3.7 + 0.7 * k
        tap("bundle", net, x, y)
        pad(net, x, y)
    y = 3.7 + 0.7 * 4
    tap("bundle", "VDD", mos_left + 12.0, y)
    rect(cell, "Metal1", mos_left + 12.0, y - 0.15, mos_left + 16.0, y + 0.15)
    pad("VDD", mos_left + 12.0, y, 2.0)
    pad("VDD", mos_left + 16.0, y, 2.0)

    # TRACKS
    for side, nets in taps.items():
        for net, points in nets.items():
            x = tracks[side][net]
            span = [y for y, _ in points]
            rect(cell, "Metal2", x - 0.15, min(span) - 0.2, x + 0.15, max(span) + 0.2)
            for y, contact in points:
                if contact:
                    via(cell, "Metal1", "Metal2", x, y)

    return cell, pins


# RESISTOR ARRAY
# RESISTORS of ip/kuijk.spice: name, chain, first node, last node; filled from the centre out in this order
RESISTORS = [("RINJ", "descurve_rinj", "VBG", "INL"), ("R3", "descurve_r3", "VB", "C2"),
             ("R1", "descurve_r12", "INL", "VA"), ("R2", "descurve_r12", "INL", "VB"),
             ("R4", "descurve_r45", "VA", "VSS"), ("R5", "descurve_r45", "VB", "VSS")]
MATCHED = {"R1": "R2", "R4": "R5"}
# Room for the trim's fine ladder: the rest of the middle row, beside R3, drawn as dummies until the
# ladder is built (about 130 units for a 1.5 mV step, and a few more for its ends)
TRIM_ROOM = 136
RESISTOR_PADS = ["VSS", "INL", "VA", "VB", "C2", "VBG", "VSS"]

# GEOMETRY in um, from the rppd PCell (origin at the body's lower left)
UNIT_PITCH = 1.82  # 1.4 um SalBlock plus its 0.42 um space (Sal.b)
SIDES = ("bottom", "top")
UNIT_LENGTH = float(resistor_units.UNIT["l"].rstrip("u"))
HEAD = {"bottom": (-0.43, -0.13), "top": (UNIT_LENGTH + 0.13, UNIT_LENGTH + 0.43)}
FIRST_TRACK = {"bottom": -0.63, "top": UNIT_LENGTH + 0.63}
ROW_MIN = 10.4  # 10.09 um of pSD and EXTBlock plus their 0.31 um space
STRAP_TRACK = 0.55  # 0.3 um wires, one via pad apart
STRIP = 0.8  # ptap1 strip width


def grid(total, middle):
    """Odd rows and columns; the middle row holds Rinj, R3 and the trim's room exactly."""
    cols = middle + 1 - middle % 2
    rows = math.ceil(total / cols)
    return rows + 1 - rows % 2, cols


def assign(rows, cols):
    """Slot -> resistor, point-symmetric about the centre slot; matched pairs alternate every two columns."""
    mid_row, mid_col = rows // 2, cols // 2
    seeds = sorted(((r, c) for r in range(rows) for c in range(cols) if (r, c) <= (mid_row, mid_col)),
                   key=lambda s: (mid_row - s[0], abs(s[1] - mid_col), s[1]))
    order = []
    for r, c in seeds:
        order += [(r, c)] if (r, c) == (mid_row, mid_col) else [(r, c), (rows - 1 - r, cols - 1 - c)]

    names, start = {}, 0
    for name, chain, _, _ in RESISTORS:
        if name in MATCHED.values():
            continue
        group = [name] + ([MATCHED[name]] if name in MATCHED else [])
        need = {member: resistor_units.CHAINS[chain][0] for member in group}
        slots = order[start:start + sum(need.values())]
        start += len(slots)
        first = {}
        for r, c in slots:
            ring, step = abs(r - mid_row), abs(c - mid_col)
            first.setdefault(ring, step)
            choice = group[((step - first[ring]) // 2 + ring) % len(group)]
            if need[choice] == 0:
                choice = next(member for member in group if need[member])
            need[choice] -= 1
            names[r, c] = choice
        if name == "R3":
            for slot in order[start:start + TRIM_ROOM]:
                names[slot] = "DUMMY"
            start += TRIM_ROOM
    for slot in order[start:]:
        names[slot] = "DUMMY"
    return names


def links(names, rows, cols):
    """Every series strap, channel run and edge riser of the array, before tracks are chosen."""
    straps, runs, risers = [], [], []

    def run(net, head, end):
        runs.append({"net": net, "half": (head[0], head[2]), "cols": (head[1], end)})
        return len(runs) - 1

    def rise(net, edge, ends, bus=False):
        risers.append({"net": net, "edge": edge, "ends": ends, "bus": bus})
        for index in ends:
            runs[index]["riser"] = risers[-1]

    def to_edge(net, head):
        edge = -1 if head[1] < cols // 2 else cols
        index = run(net, head, edge)
        if net == "VSS":
            runs[index]["spine"] = True
        else:
            rise(net, edge, [index], bus=True)

    # Each resistor snakes through its rows in turn, so every row change stays at one edge
    for name, _, first, last in RESISTORS:
        units = []
        rows_used = sorted({r for (r, c), owner in names.items() if owner == name})
        for index, r in enumerate(rows_used):
            columns = sorted(c for (rr, c), owner in names.items() if owner == name and rr == r)
            units += [(r, c) for c in (columns if index % 2 == 0 else columns[::-1])]
        to_edge(first, (*units[0], "bottom"))
        for k in range(len(units) - 1):
            side = SIDES[(k + 1) % 2]
            a, b = (*units[k], side), (*units[k + 1], side)
            net = f"{name}.{k}"
            if a[0] == b[0] and abs(a[1] - b[1]) == 1:
                straps.append((a[0], side, min(a[1], b[1])))
            elif a[0] == b[0]:
                run(net, a, b[1])
            else:
                edge = -1 if a[1] + b[1] < cols - 1 else cols
                rise(net, edge, [run(net, a, edge), run(net, b, edge)])
        to_edge(last, (*units[-1], SIDES[len(units) % 2]))
    # Dummies that reach a row's end are strapped head to head to its end dummy, which sits on the spine;
    # the rest run to the spine each.
    strapped = set()
    for r in range(rows):
        for columns, step in ((range(cols), -1), (range(cols - 1, -1, -1), 0)):
            for c in columns:
                if names[r, c] != "DUMMY":
                    break
                strapped.add((r, c))
                straps += [(r, side, c + step) for side in SIDES]
    for (r, c), owner in names.items():
        if owner == "DUMMY" and (r, c) not in strapped:
            to_edge("VSS", (r, c, "bottom"))
            to_edge("VSS", (r, c, "top"))
    return straps, runs, risers


def colour(items, span, gap):
    """Greedy interval partitioning: sets item['track'] and returns the number of tracks."""
    ends = []
    for item in sorted(items, key=span):
        low, high = span(item)
        track = next((t for t, end in enumerate(ends) if end + gap <= low), len(ends))
        if track == len(ends):
            ends.append(high)
        ends[track] = high
        item["track"] = track
    return len(ends)


def draw_resistors(layout):
    cell = layout.create_cell("descurve_resistors")
    units = {name: resistor_units.CHAINS[chain][0] for name, chain, _, _ in RESISTORS}
    rows, cols = grid(sum(units.values()) + TRIM_ROOM, units["RINJ"] + units["R3"] + TRIM_ROOM)
    names = assign(rows, cols)
    straps, runs, risers = links(names, rows, cols)
    bus_nets = sorted({riser["net"] for riser in risers if riser["bus"]}, key=RESISTOR_PADS.index)

    # TRACKS in each channel half
    count = {}
    for half in {run["half"] for run in runs}:
        count[half] = colour([run for run in runs if run["half"] == half],
                             lambda run: tuple(sorted(run["cols"])), 1)
    tracks = lambda r, side: count.get((r, side), 0)

    # ROWS
    bus_y = [STRIP + 0.6 + STRAP_TRACK * j for j in range(len(bus_nets))]
    gaps = [max(ROW_MIN, FIRST_TRACK["top"] - FIRST_TRACK["bottom"] + STRAP_TRACK * (tracks(r, "top") + tracks(r + 1, "bottom") - 1))
            for r in range(rows - 1)]
    row_y = [(bus_y[-1] if bus_y else STRIP) + STRAP_TRACK - FIRST_TRACK["bottom"] + STRAP_TRACK * max(tracks(0, "bottom") - 1, 0)]
    for index, gap in enumerate(gaps):
        row_y.append(row_y[-1] + max(gap, gaps[-1 - index]))  # channels point-symmetric like the units
    top = max(row_y[-1] + UNIT_LENGTH + 0.61 + 0.5, row_y[-1] + FIRST_TRACK["top"] + STRAP_TRACK * tracks(rows - 1, "top") + 0.3)
    sign = {"bottom": -1, "top": 1}
    for run in runs:
        r, side = run["half"]
        run["y"] = row_y[r] + FIRST_TRACK[side] + sign[side] * STRAP_TRACK * run["track"]

    # RISERS at both edges, outside the VSS spines
    for riser in risers:
        ys = [runs[index]["y"] for index in riser["ends"]]
        if riser["bus"]:
            ys.append(bus_y[bus_nets.index(riser["net"])])
        riser["y"] = (min(ys), max(ys))
    spine = {-1: (-UNIT_PITCH - 0.8, -UNIT_PITCH - 0.3), cols: (cols * UNIT_PITCH + 1.3, cols * UNIT_PITCH + 1.8)}
    width = {}
    for edge in spine:
        width[edge] = colour([riser for riser in risers if riser["edge"] == edge], lambda riser: riser["y"], 0.6)
    riser_x = lambda edge, track: (spine[-1][0] - 0.45 - STRAP_TRACK * track if edge == -1
                                   else spine[cols][1] + 0.45 + STRAP_TRACK * track)
    left = riser_x(-1, width[-1]) - 0.1 - STRIP
    right = riser_x(cols, width[cols]) + 0.1 + STRIP
    head_x = lambda c: c * UNIT_PITCH + 0.5

    # UNITS with a dummy at both ends of every row
    unit = pcell(layout, "rppd", **resistor_units.UNIT)
    for r in range(rows):
        for c in range(-1, cols + 1):
            place(cell, unit, c * UNIT_PITCH, row_y[r])
        for side, (y1, y2) in HEAD.items():
            rect(cell, "Metal1", spine[-1][0], row_y[r] + y1, -UNIT_PITCH + 0.98, row_y[r] + y2)
            rect(cell, "Metal1", cols * UNIT_PITCH + 0.02, row_y[r] + y1, spine[cols][1], row_y[r] + y2)

    # SERIES STRAPS between neighbours
    for r, side, c in straps:
        y1, y2 = HEAD[side]
        rect(cell, "Metal1", c * UNIT_PITCH + 0.02, row_y[r] + y1, (c + 1) * UNIT_PITCH + 0.98, row_y[r] + y2)

    # CHANNEL RUNS on Metal2, Metal1 stubs down or up from the heads
    for run in runs:
        r, side = run["half"]
        y = run["y"]
        xs = []
        for c in run["cols"]:
            if 0 <= c < cols:
                x = head_x(c)
                y1, y2 = HEAD[side]
                rect(cell, "Metal1", x - 0.15, min(y - 0.15, row_y[r] + y1), x + 0.15, max(y + 0.15, row_y[r] + y2))
            elif run.get("spine"):
                x = sum(spine[c]) / 2
            else:
                x = riser_x(c, run["riser"]["track"])
            via(cell, "Metal1", "Metal2", x, y)
            xs.append(x)
        rect(cell, "Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)

    # RISERS on Metal1 and the pin buses on Metal2
    bus_x = {net: [] for net in bus_nets}
    for riser in risers:
        x = riser_x(riser["edge"], riser["track"])
        y1, y2 = riser["y"]
        rect(cell, "Metal1", x - 0.15, y1 - 0.15, x + 0.15, y2 + 0.15)
        if riser["bus"]:
            via(cell, "Metal1", "Metal2", x, y1)
            bus_x[riser["net"]].append(x)

    # RESISTOR_PADS on Metal3 at the bottom edge
    pins = {}
    centre = (cols - 1) * UNIT_PITCH / 2
    for index, net in enumerate(RESISTOR_PADS):
        x = centre + 3.6 * (index - (len(RESISTOR_PADS) - 1) / 2)
        if net == "VSS":
            box = db.DBox(x - 1.2, -0.03, x + 1.2, 1.2)
            via(cell, "Metal1", "Metal3", x, STRIP / 2, 4, 1)
        else:
            y = bus_y[bus_nets.index(net)]
            box = db.DBox(x - 0.6, -0.03, x + 0.6, y + 0.3)
            xs = bus_x[net] + [x]
            rect(cell, "Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
            via(cell, "Metal2", "Metal3", x, y)
        rect(cell, "Metal3", box.left, box.bottom, box.right, box.top)
        pins.setdefault(net, []).append(box)

    # GUARD STRIPS of ptap1 around the array, joined on Metal1 with the spines
    length = right - left
    place(cell, pcell(layout, "ptap1", w=f"{length:.2f}u", l=f"{STRIP}u"), left, 0)
    place(cell, pcell(layout, "ptap1", w=f"{length:.2f}u", l=f"{STRIP}u"), left, top)
    side_strip = pcell(layout, "ptap1", w=f"{STRIP}u", l=f"{top - STRIP - 1.0:.2f}u")
    place(cell, side_strip, left, STRIP + 0.5)
    place(cell, side_strip, right - STRIP, STRIP + 0.5)
    for x1, x2 in [(left, left + STRIP), (right - STRIP, right)] + list(spine.values()):
        rect(cell, "Metal1", x1, 0.15, x2, top + STRIP - 0.15)
    for y in (0, top):
        rect(cell, "Metal1", left, y + 0.15, right, y + STRIP - 0.15)
    return cell, pins


# OTA, PASS DEVICE AND FILTER
# HELPERS
def ota_mos(cell, kind, w, l, x, y, ng=1, down=False, reach=0.0):
    """A MOS PCell with its Activ from (x, y) and a gate strap above it (below if down).

    Returns the source/drain strip x centres and the y of the strap's Metal1 centre."""
    wf, pitch = w / ng, l + 0.38
    place(cell, pcell(cell.layout(), kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)), x, y + (wf if down else 0), mirror=down)
    sign, edge = (-1, y) if down else (1, y + wf)
    gy = edge + sign * 0.40
    contacts = []
    for k in range(ng):
        a, b = x + 0.34 + k * pitch, x + 0.34 + k * pitch + l
        rect(cell, "GatPoly", a, edge, b, edge + sign * 0.62)
        n = 1 if l < 0.8 else min(8, int((b - a - 0.66) / 0.5) + 1)
        spots = [(a + b) / 2] if n == 1 else [a + 0.33 + i * (b - a - 0.66) / (n - 1) for i in range(n)]
        contacts += [round(c / 0.005) * 0.005 for c in spots]
    rect(cell, "GatPoly", x + 0.34, edge + sign * 0.18, x + 0.34 + (ng - 1) * pitch + l, edge + sign * 0.62)
    for c in contacts:
        rect(cell, "Cont", c - 0.08, gy - 0.08, c + 0.08, gy + 0.08)
    rect(cell, "Metal1", contacts[0] - 0.13, gy - sign * 0.09, contacts[-1] + 0.13, gy + sign * (0.09 + reach))
    return [x + 0.15 + k * pitch for k in range(ng + 1)], gy


def m1(cell, x, y1, y2, w=0.16):
    """A vertical Metal1 riser, e.g. a strip carried on to a rail."""
    rect(cell, "Metal1", x - w / 2, y1, x + w / 2, y2)


def track(cell, name, x1, x2, y, w=0.3):
    """A horizontal wire whose ends cover a via centred on x1 and x2."""
    rect(cell, name, min(x1, x2) - 0.15, y - w / 2, max(x1, x2) + 0.15, y + w / 2)


def trunk(cell, x, y1, y2, w=0.3):
    """A vertical Metal3 wire whose ends cover a via centred on y1 and y2."""
    rect(cell, "Metal3", x - w / 2, min(y1, y2) - 0.15, x + w / 2, max(y1, y2) + 0.15)


def via12(cell, x, y):
    via(cell, "Metal1", "Metal2", x, y)


def via23(cell, x, y):
    via(cell, "Metal2", "Metal3", x, y)


def via13(cell, x, y):
    via(cell, "Metal1", "Metal3", x, y)
    rect(cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


# PART
PAIR_FINGER = 10.0  # the input pair's finger width, ten fingers a device
LOAD_L = 9.0       # the load mirror's length
CAP_FINGER = 14.0   # the compensation gates' finger width, five fingers a device


def draw_ota(layout):
    cell = layout.create_cell("descurve_ota_part")
    pins = {}

    def pad(net, x, width=1.2, height=3.0):
        box = db.DBox(x - width / 2, 0, x + width / 2, height)
        rect(cell, "Metal3", box.left, box.bottom, box.right, box.top)
        pins.setdefault(net, []).append(box)

    # GEOMETRY
    # The pair's fingers are PAIR_FINGER tall in two rows with a well tie between them (LU.a); RISE lifts
    # what lies above the pair. The block right of the pair (loads, cascodes, pull-ups, MP and the VG and
    # output trunks) moves right as the loads grow longer than 9u.
    finger, right = PAIR_FINGER, 10.0 * (LOAD_L - 9.0) / 9.0
    row2 = 43.4 + finger
    top = row2 + finger
    rise = top - 60.0

    # PIN PADS
    for net, x in [("VB", 7.0), ("VA", 10.0), ("VBN", 13.0), ("VBP", 21.0), ("VREF", 40.0), ("PD_HV", 57.5),
                   ("VCN", 60.5), ("VBG", 65.7)]:
        pad(net, x)
    for net, x in [("VCP", 84.0), ("PDB_HV", 92.0), ("VG_OTA", 95.0), ("VG", 98.0), ("IMP", 101.0), ("ISNS", 104.0)]:
        pad(net, x + right)
    for x in (17.0, 70.0):
        pad("VDD", x, 3.0)
    for x in (3.0, 46.0, 76.0):
        pad("VSS", x, 3.0, 4.0)
        via(cell, "Metal1", "Metal3", x, 3.7, 2, 2)

    # SUBSTRATE AND WELL TIES
    # The input pair sits in a well of its own on the tail (pair_lift up), tied by two ntap rails, 1.8 um
    # of PWell (NW.b1) from the VDD well, which keeps a strip under the pair and the block on the right.
    pair_lift = 3.6
    edge = 104.0 + 2.0 * (LOAD_L - 9.0)
    place(cell, pcell(layout, "ptap1", w=f"{edge - 2.0:g}u", l="1u"), 2.0, 3.2)
    place(cell, pcell(layout, "ptap1", w="54u", l="1u"), 2.0, 31.8)
    place(cell, pcell(layout, "ntap1", w=f"{edge - 2.0:g}u", l="1u"), 2.0, 34.2)
    place(cell, pcell(layout, "ntap1", w=f"{edge - 80.5:g}u", l="1u"), 80.5, 62.0)
    rect(cell, "NWell", 1.0, 33.5, 79.8, 37.45)
    rect(cell, "NWell", 79.8, 33.5, edge + 0.8, 69.1)
    for y in (39.9, 39.0 + finger + 1.7 + pair_lift, 62.0 + pair_lift + rise):
        place(cell, pcell(layout, "ntap1", w="75u", l="1u"), 2.0, y)
    rect(cell, "NWell", 1.0, 39.25, 78.0, 63.7 + pair_lift + rise)
    # one ThickGateOx over the whole part: the PCells' own sit closer than TGO.e allows
    rect(cell, "ThickGateOx", 1.0, 2.8, edge + 1.0, 76.0 + rise + 2 * CAP_FINGER)
    for x in (17.0, 70.0):
        trunk(cell, x, 3.0, 34.7)
        via(cell, "Metal1", "Metal3", x, 34.7, 2, 2)

    # FOLDING SINKS XM4/XM5: ABBAAB fingers between dummies, one poly sheet for the gate
    sink_x, sink_y, fold_plus, fold_minus = 4.0, 6.0, 53.7, 54.7
    for k in range(1, 7):
        place(cell, pcell(layout, "nmosHV", w="2.4u", l="48u", ng="1"), sink_x, sink_y + 3.2 * k)
    ota_mos(cell, "nmosHV", 2.4, 48, sink_x, sink_y, down=True)
    ota_mos(cell, "nmosHV", 2.4, 48, sink_x, sink_y + 3.2 * 7)
    rect(cell, "GatPoly", sink_x + 0.34, sink_y + 3.2 - 0.18, sink_x + 48.34, sink_y + 3.2 * 6 + 2.58)
    gap = sink_y + 3.2 * 3 + 2.8
    for i in range(40):
        cx = sink_x + 2.0 + i * 1.1
        rect(cell, "Cont", cx - 0.08, gap - 0.08, cx + 0.08, gap + 0.08)
    rect(cell, "Metal1", sink_x + 1.87, gap - 0.09, sink_x + 2.0 + 39 * 1.1 + 0.13, gap + 0.09)
    via13(cell, 13.0, gap)
    trunk(cell, 13.0, 3.0, gap)
    # sources, dummy gates and dummy drains on VSS
    rect(cell, "Metal1", sink_x - 0.6, 3.3, sink_x + 0.23, 32.3)
    rect(cell, "Metal1", sink_x - 0.6, sink_y - 0.49, sink_x + 46, sink_y - 0.31)
    rect(cell, "Metal1", sink_x - 0.6, sink_y + 3.2 * 7 + 2.71, sink_x + 46, sink_y + 3.2 * 7 + 2.89)
    m1(cell, sink_x + 48.53, 3.5, sink_y + 0.5)
    m1(cell, sink_x + 48.53, sink_y + 3.2 * 7 + 1.9, 32.3)
    # drains to the fold trunks
    for k, net in zip(range(1, 7), "ABBAAB"):
        yc, xt = sink_y + 3.2 * k + 1.2, fold_plus if net == "A" else fold_minus
        rect(cell, "Metal1", sink_x + 48.45, yc - 0.3, xt + 0.15, yc + 0.3)
        via13(cell, xt, yc)

    # POWER-DOWN SINKS XM14/XM15
    xm14, gate14 = ota_mos(cell, "nmosHV", 1, 0.5, 56.0, 6.0)
    xm15, _ = ota_mos(cell, "nmosHV", 1, 0.5, 58.0, 6.0)
    rect(cell, "Metal1", xm14[0] + 0.31, gate14 - 0.09, xm15[0] + 0.57, gate14 + 0.09)
    for s in (xm14[0], xm15[0]):
        m1(cell, s, 3.5, 6.5)
    via12(cell, xm14[1], 6.3)
    track(cell, "Metal2", fold_plus, xm14[1], 6.3, 0.2)
    via23(cell, fold_plus, 6.3)
    via12(cell, xm15[1], 6.75)
    track(cell, "Metal2", fold_minus, xm15[1], 6.75, 0.2)
    via23(cell, fold_minus, 6.75)
    via13(cell, 57.5, gate14)
    trunk(cell, 57.5, 3.0, gate14)

    # NMOS CASCODES XM6/XM7
    xm6, gate6 = ota_mos(cell, "nmosHV", 10, 2, 56.0, 8.5)
    xm7, _ = ota_mos(cell, "nmosHV", 10, 2, 59.5, 8.5)
    rect(cell, "Metal1", xm6[0] + 0.39, gate6 - 0.09, xm7[1] - 0.39, gate6 + 0.09)
    via13(cell, 60.5, gate6)
    trunk(cell, 60.5, 3.0, gate6)
    for x, y, t in [(xm6[0], 9.5, fold_plus), (xm7[0], 10.5, fold_minus), (xm6[1], 16.5, 86.5 + right),
                    (xm7[1], 17.5, 95.0 + right)]:
        via12(cell, x, y)
        track(cell, "Metal2", x, t, y)
        via23(cell, t, y)
    trunk(cell, fold_plus, 6.3, row2 + 5.0 + pair_lift)
    trunk(cell, fold_minus, 6.75, row2 + 1.5 + pair_lift)

    # TAIL XM1
    xm1, gate1 = ota_mos(cell, "pmosHV", 4, 10, 16.0, 35.8, ng=4)
    for s in xm1[0::2]:
        m1(cell, s, 35.0, 36.0)
    for s in xm1[1::2]:
        via12(cell, s, 36.3)
    track(cell, "Metal2", xm1[1], xm1[3], 36.3)
    via23(cell, 30.0, 36.3)
    trunk(cell, 30.0, 36.3, row2 + 8.5 + pair_lift)
    # the tail onto the pair's lower ntap rail: the pair's bulk
    via13(cell, 30.0, 40.4)
    via13(cell, 21.0, gate1)
    trunk(cell, 21.0, 3.0, gate1)

    # INPUT PAIR XM2 (A) / XM3 (B): two rows of ten fingers, common centroid, dummies at the ends
    rows = [(39.0, True, "DABBAABBAABD", 37.9, 38.45, (40.5, 44.0, 47.5)),
            (row2, False, "DBAABBAABBAD", top + 1.15, top + 0.6, (row2 + 8.5, row2 + 5.0, row2 + 1.5))]
    for y, down, pattern, y_va, y_vb, row_tracks in rows:
        y, y_va, y_vb = y + pair_lift, y_va + pair_lift, y_vb + pair_lift
        y_tail, y_fp, y_fm = (v + pair_lift for v in row_tracks)
        for i, unit in enumerate(pattern):
            x = 2.0 + 6.3 * i
            s, _ = ota_mos(cell, "pmosHV", finger, 5, x, y, down=down, reach=0.95)
            if unit == "D":
                continue
            via12(cell, s[0], y_tail)
            via12(cell, s[1], y_fp if unit == "A" else y_fm)
            via12(cell, x + 2.84, y_vb if unit == "A" else y_va)
        for yt, t in [(y_tail, 30.0), (y_fp, fold_plus), (y_fm, fold_minus)]:
            track(cell, "Metal2", 8.45, 70.53, yt)
            via23(cell, t, yt)
        for yt, t in [(y_va, 10.0), (y_vb, 7.0)]:
            track(cell, "Metal2", 7.0, 70.0, yt)
            via23(cell, t, yt)
    trunk(cell, 7.0, 3.0, top + 0.6 + pair_lift)
    trunk(cell, 10.0, 3.0, top + 1.15 + pair_lift)
    # pSD over whole rows: the PCells' own sit closer than pSD.b allows
    rect(cell, "pSD", 1.82, 38.6 + pair_lift, 77.16, 39.4 + finger + pair_lift)
    rect(cell, "pSD", 1.82, row2 - 0.4 + pair_lift, 77.16, top + 0.4 + pair_lift)
    # dummies: gates, strips and rails on the tail, between the pair's two ntap rails
    for xl, xr, rail in [(2.07, 7.53, (1.2, 2.23)), (71.45, 76.83, (76.75, 77.6))]:
        middle = 39.0 + finger + pair_lift
        rect(cell, "Metal1", rail[0], 39.9, rail[1], top + 2.5 + pair_lift)
        m1(cell, xl, middle, row2 + pair_lift)
        m1(cell, xr, middle, row2 + pair_lift)
        rect(cell, "Metal1", min(rail[0], xl + 0.4), 37.6 + pair_lift, max(rail[1], xr - 0.4), 38.6 + pair_lift)
        rect(cell, "Metal1", min(rail[0], xl + 0.4), top + 0.35 + pair_lift, max(rail[1], xr - 0.4), top + 1.4 + pair_lift)

    # LOAD MIRROR XM8/XM9, CASCODES XM10/XM11, PULL-UPS XM12/XM13
    # the loads' drains meet under the cascodes; each load reaches out by its length
    r = right
    xm8, gate8 = ota_mos(cell, "pmosHV", 1.8, LOAD_L, 90.48 + r - LOAD_L - 0.68, 35.8)
    xm9, _ = ota_mos(cell, "pmosHV", 1.8, LOAD_L, 91.2 + r, 35.8)
    xm13, gate13 = ota_mos(cell, "pmosHV", 1, 0.5, xm8[0] - 1.95, 35.8, reach=0.3)
    xm12, _ = ota_mos(cell, "pmosHV", 1, 0.5, xm9[1] + 1.27, 35.8, reach=0.3)
    xm10, gate10 = ota_mos(cell, "pmosHV", 4, 2, 87.8 + r, 39.0)
    xm11, _ = ota_mos(cell, "pmosHV", 4, 2, 91.2 + r, 39.0)
    rect(cell, "pSD", xm13[0] - 0.33, 35.4, xm12[1] + 0.33, 38.0)
    rect(cell, "pSD", 87.62 + r, 38.6, 94.06 + r, 43.4)
    for s in (xm13[0], xm8[0], xm9[1], xm12[0]):
        m1(cell, s, 35.0, 36.0)
    m1(cell, xm8[1], 37.0, 39.5)
    m1(cell, xm9[0], 37.0, 39.5)
    rect(cell, "Metal1", xm10[0] + 0.39, gate10 - 0.09, xm11[1] - 0.39, gate10 + 0.09)
    # mirror node
    mirror, out = 86.5 + r, 95.0 + r
    trunk(cell, mirror, 16.5, 41.0)
    via12(cell, xm13[1], 36.3)
    track(cell, "Metal2", xm13[1], mirror, 36.3)
    via23(cell, mirror, 36.3)
    via13(cell, mirror, gate8)
    via12(cell, 92.5 + r, gate8)
    track(cell, "Metal2", mirror, 92.5 + r, gate8)
    via12(cell, xm10[0], 41.0)
    track(cell, "Metal2", xm10[0], mirror, 41.0)
    via23(cell, mirror, 41.0)
    # output node, up to the compensation gates
    cap_a = 71.4 + rise
    cap_b = cap_a + CAP_FINGER + 2.0
    trunk(cell, out, 3.0, cap_a + CAP_FINGER + 1.0)
    via12(cell, xm11[1], 41.0)
    track(cell, "Metal2", xm11[1], out, 41.0)
    via23(cell, out, 41.0)
    via12(cell, xm12[1], 36.3)
    track(cell, "Metal2", out, xm12[1], 36.3)
    via23(cell, out, 36.3)
    # VDD SHIELDS OF THE OUTPUT AND VG
    # Metal2 under the VG_OTA and VG trunks from the pads to the VDD well, round the output's Metal2 at
    # 17.5 and onto the VDD trunk's via at 34.7; Metal1 under that output track; a Metal3 trunk
    # between VG and IMP
    rect(cell, "Metal2", 93.8 + r, 0.0, 99.8 + r, 17.0)
    rect(cell, "Metal2", 95.6 + r, 17.0, 99.8 + r, 18.0)
    rect(cell, "Metal2", 93.8 + r, 18.0, 99.8 + r, 35.0)
    rect(cell, "Metal1", 62.6, 16.9, 94.3 + r, 18.3)
    rect(cell, "Metal1", 93.9 + r, 16.4, 94.3 + r, 18.3)
    via12(cell, 94.1 + r, 16.6)
    trunk(cell, 99.5 + r, 4.5, 54.0)
    for y in (10.0, 30.0):
        via23(cell, 99.5 + r, y)
    # PDB_HV and VCP gates
    for x in (xm13[0] + 0.44, xm12[0] + 0.44):
        via12(cell, x, gate13)
    track(cell, "Metal2", xm13[0] + 0.44, xm12[0] + 0.44, gate13)
    via23(cell, 92.0 + r, gate13)
    trunk(cell, 92.0 + r, 3.0, gate13)
    via12(cell, 88.5 + r, gate10)
    track(cell, "Metal2", 84.0 + r, 88.5 + r, gate10)
    via23(cell, 84.0 + r, gate10)
    trunk(cell, 84.0 + r, 3.0, gate10)

    # PULL-UPS XM16/XM17 on the load nodes, above the cascodes
    xm16, gate16 = ota_mos(cell, "pmosHV", 1, 0.5, 88.5 + r, 45.0)
    xm17, _ = ota_mos(cell, "pmosHV", 1, 0.5, 91.9 + r, 45.0)
    for load, drain in ((xm10[1], xm16[1]), (xm11[0], xm17[0])):
        via12(cell, load, 42.4)
        rect(cell, "Metal2", load - 0.15, 42.25, load + 0.15, 45.65)
        via12(cell, drain, 45.5)
        track(cell, "Metal2", load, drain, 45.5)
    for source in (xm16[0], xm17[1]):
        m1(cell, source, 45.0, 47.6)
        via12(cell, source, 47.5)
    vdd = 96.5 + r
    track(cell, "Metal2", xm16[0], vdd, 47.5)
    via23(cell, vdd, 47.5)
    trunk(cell, vdd, 34.7, cap_a - 1.1)
    via13(cell, vdd, 34.7)
    # the VDD ntap rails at the top and under the compensation gates, cut off from the bottom one by
    # the pair's well
    via13(cell, vdd, 62.5)
    via13(cell, vdd, cap_a - 1.1)
    rect(cell, "Metal1", xm16[0] + 0.31, gate16 - 0.09, xm17[1] - 0.46, gate16 + 0.09)
    trunk(cell, 92.0 + r, gate13, gate16)
    via13(cell, 92.0 + r, gate16)

    # PASS DEVICE XMP1-XMP4, XMPT, XMSN: MPT in the middle of the four MP units
    mp = [ota_mos(cell, "pmosHV", 4, 2, 81.0 + r + 3.4 * i, 56.0, down=True)[0] for i in range(5)]
    xmsn, gate_sn = ota_mos(cell, "pmosHV", 0.5, 2, 98.0 + r, 56.0, down=True)
    rect(cell, "pSD", 80.82 + r, 55.6, 100.86 + r, 60.4)
    rect(cell, "Metal1", 81.54 + r, gate_sn - 0.09, xmsn[1] - 0.39, gate_sn + 0.09)
    for s in [m[0] for m in mp]:
        m1(cell, s, 59.5, 62.5)
    m1(cell, xmsn[0], 56.2, 62.5)
    for i, m in enumerate(mp):
        via12(cell, m[1], 58.5 if i == 2 else 57.0)
    track(cell, "Metal2", 65.7, mp[4][1], 57.0)
    track(cell, "Metal2", mp[2][1], 101.0 + r, 58.5)
    via23(cell, 65.7, 57.0)
    via23(cell, 101.0 + r, 58.5)
    trunk(cell, 101.0 + r, 3.0, 58.5)
    via12(cell, xmsn[1], 56.25)
    track(cell, "Metal2", xmsn[1], 104.0 + r, 56.25, 0.2)
    via23(cell, 104.0 + r, 56.25)
    trunk(cell, 104.0 + r, 3.0, 56.25)
    via13(cell, 98.0 + r, gate_sn)
    trunk(cell, 98.0 + r, 3.0, gate_sn)

    # RF: rhigh folded in ten segments, both ends at the left (VBG above, VREF below)
    place(cell, pcell(layout, "rhigh", w="0.5u", l="36.4u", b="9"), 66.0, 13.0, rotation=270)
    via13(cell, 65.72, 12.75)
    trunk(cell, 65.7, 3.0, 57.0)
    via12(cell, 65.67, 6.63)
    rect(cell, "Metal2", 65.57, 4.85, 65.77, 6.73)
    track(cell, "Metal2", 40.0, 65.67, 5.0)
    via23(cell, 40.0, 5.0)
    trunk(cell, 40.0, 3.0, 8.5)

    # CAPACITORS: XCF over the sinks and the pair, XC1 over the cascodes and the load
    place(cell, pcell(layout, "cmim", w="40u", l="40u"), 2.6, 12.0)
    via(cell, "Metal3", "TopMetal1", 40.0, 8.5, 2, 2)
    rect(cell, "TopMetal1", 39.18, 7.68, 40.82, 13.0)
    rect(cell, "Metal5", 2.0, 3.3, 4.0, 11.4)
    via(cell, "Metal1", "Metal5", 3.0, 3.7, 2, 2)

    # XC1A/XC1B: two rows of five CAP_FINGER by 10u fingers above the pair, gates joined between the rows,
    # sources and drains onto an ntap rail each, in a VDD well joined to the load's
    x0, y_a, y_b, w = 49.0 + r, cap_a, cap_b, CAP_FINGER
    strips_a, _ = ota_mos(cell, "pmosHV", 5 * w, 10, x0, y_a, ng=5)
    strips_b, _ = ota_mos(cell, "pmosHV", 5 * w, 10, x0, y_b, ng=5, down=True)
    rect(cell, "Metal1", x0 + 1.0, y_a + w + 0.31, x0 + 51.0, y_b - 0.31)
    via13(cell, out, y_a + w + 1.0)
    for y in (y_a - 1.6, y_b + w + 0.6):
        place(cell, pcell(layout, "ntap1", w="55.5u", l="1u"), x0 - 0.5, y)
    for x in strips_a:
        m1(cell, x, y_a - 1.1, y_a + 0.2)
    for x in strips_b:
        m1(cell, x, y_b + w - 0.2, y_b + w + 1.1)
    rect(cell, "Metal1", x0 + 54.2, y_a - 1.1, x0 + 54.6, y_b + w + 1.1)
    rect(cell, "NWell", x0 - 1.5, y_a - 2.3, x0 + 55.8, y_b + w + 2.3)

    # OUTLINE: prBoundary 1 um clear of the shapes at the sides and the top
    box = cell.dbbox()
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(box.left - 1, 0, box.right + 1, box.top + 1))
    return cell, pins


# ASSEMBLY
# Parts left to right, bottoms aligned; each brings its nets to Metal3 pads on its bottom edge, and a
# Metal3 stub runs from every pad down to its net's Metal4 track in the channel below.
GAP = 5.0
CHANNEL_TOP = -3.0
TRACK_SPACE = 0.8
POWER_WIDTH = 2.0
SIGNAL_WIDTH = 0.6
PORTS = ["VDD", "VSS", "VG", "VG_OTA", "INL", "INL_SINK", "VBG", "VREF", "ISNS", "PD_HV", "PDB_HV",
         "VBP", "VBN", "VCP", "VCN"]
INTERNAL = ["VA", "VB", "C2", "IMP"]
# VG and VG_OTA run last, between the VDD track and a VDD shield track, over a Metal2 VDD plane that
# reaches up under their stubs: whatever VG couples to must follow VDD, since the OTA's gm alone
# supplies the current that VDD's ripple drives into VG's other capacitance (doc/failures.md). No other
# stub crosses them there, and their own stubs cross only the tracks of IMP and ISNS, whose pads lie
# beyond theirs.
SHIELDED = ["VG", "VG_OTA"]
CHANNEL = INTERNAL + [net for net in PORTS if net not in SHIELDED + ["VDD"]] + ["VDD"] + SHIELDED
SHIELD_WIDTH = 2.0
SHIELD_VIA_PITCH = 20.0


def assemble(layout, parts):
    top = layout.create_cell("descurve_core")
    stubs = {}
    x = 0.0
    for cell, pins in parts:
        box = cell.dbbox()
        dx, dy = x - box.left, -box.bottom
        place(top, cell, dx, dy)
        for net, pads in pins.items():
            stubs.setdefault(net, []).extend((pad.left + dx, pad.right + dx) for pad in pads)
        x += box.width() + GAP

    # CHANNEL: one track a net, ports out to the left edge
    y = CHANNEL_TOP
    tracks = {}
    for net in CHANNEL:
        if net not in stubs:
            raise SystemExit(f"no part has a pad on {net}")
        width = POWER_WIDTH if net in ("VDD", "VSS") else SIGNAL_WIDTH
        track_bottom, track_top = y - width, y
        left = 0.0 if net in PORTS else min(left for left, _ in stubs[net])
        right = max(right for _, right in stubs[net])
        rect(top, "Metal4", left, track_bottom, right, track_top)
        tracks[net] = (track_bottom, track_top, right)
        for stub_left, stub_right in stubs[net]:
            rect(top, "Metal3", stub_left, track_bottom, stub_right, 0.0)
            columns = max(1, int((stub_right - stub_left - 0.2) / 0.41))
            rows = max(1, int((width - 0.2) / 0.41))
            via(top, "Metal3", "Metal4", (stub_left + stub_right) / 2, (track_bottom + track_top) / 2, columns, rows)
        if net in PORTS:
            label(top, "Metal4", net, 0.5, (track_bottom + track_top) / 2)
        y = track_bottom - TRACK_SPACE
        if net == SHIELDED[-1]:
            y = shield(top, stubs, tracks, y)
    return top


def shield(top, stubs, tracks, y):
    """The VDD shield track under SHIELDED, the Metal2 plane from it up to the VDD track and under
    SHIELDED's stubs up to the parts, joined to both tracks; returns the next y."""
    bottom, right = y - SHIELD_WIDTH, max(tracks[net][2] for net in SHIELDED)
    rect(top, "Metal4", 0.0, bottom, right, y)
    vdd_bottom, vdd_top, vdd_right = tracks["VDD"]
    rect(top, "Metal2", 0.0, bottom, right, vdd_top)
    for net in SHIELDED:
        for stub_left, stub_right in stubs[net]:
            rect(top, "Metal2", stub_left - 0.5, vdd_top, stub_right + 0.5, 0.0)
    # vias from the plane up to both VDD tracks, clear of the stubs that reach them
    crossing = [(left - 1.0, stub_right + 1.0) for net in SHIELDED + ["VDD"] for left, stub_right in stubs[net]]
    x = 1.5
    while x < right - 0.5:
        if not any(left < x < stub_right for left, stub_right in crossing):
            for y_via, end in (((vdd_bottom + vdd_top) / 2, vdd_right), (y - SHIELD_WIDTH / 2, right)):
                if x < end - 0.5:
                    via(top, "Metal2", "Metal4", x, y_via)
                    rect(top, "Metal3", x - 0.25, y_via - 0.25, x + 0.25, y_via + 0.25)  # M3.d
            x += SHIELD_VIA_PITCH
        else:
            x += 0.5
    return bottom - TRACK_SPACE


if __name__ == "__main__":
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    assemble(layout, [draw_array(layout), draw_resistors(layout), draw_ota(layout)])
    layout.write(out)
