"""Layout of the Mamelo biquad core: npn13G2 rows, capacitor array and their wiring."""

import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

# Devices and groups

PORTS = "vss vl iin c1 co i01 i02 i03 n1 n2 xh cta cf xl crep".split()

# npn13G2 units: collector, base, emitter, units
NPN = {
    "Qin": ("iin", "iin", "vl", 4),
    "Q1": ("c1", "iin", "n1", 6),
    "Q01": ("i01", "i01", "n1", 6),
    "Q2": ("xh", "i01", "n2", 6),
    "Q02": ("i02", "i02", "n2", 6),
    "Qo": ("co", "i02", "vl", 4),
    "D1": ("s1", "s1", "vss", 96),
    "D2": ("s2", "s2", "s1", 96),
    "D3": ("i03", "i03", "s2", 96),
    "Ta": ("cta", "i03", "xh", 96),
    "F": ("cf", "xh", "xl", 96),
    "Tf": ("xl", "s1", "vss", 96),
    "Tx": ("n1", "xl", "vss", 96),
}

# Groups that must match share a row, interleaved about its centre. A set of
# groups longer than ROW_UNITS is spread evenly over several rows, and the sets
# of one entry take turns row by row, so that all their groups share a centroid.
ROWS = [
    [["Qin", "Q1"]],
    [["Q01", "Q2"]],
    [["Q02", "Qo"]],
    [["D1", "Tf", "Tx"], ["D2", "D3", "Ta", "F"]],
]
ROW_UNITS = 48
NPN_DUMMIES = 1  # at each row end
NPN_DUMMY_NET = "vss"

# cap_cmim units: top plate, bottom plate, units
CAPS = {
    "C1": ("n1", "vl", 32),
    "C2": ("n2", "vl", 16),
    "Crep": ("crep", "vss", 3),
}
CAP_SIDE = 31.1
CAP_DUMMY_NET = "vl"  # both plates of every dummy unit

# Layers

CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN = 2

# Geometry (um)

NPN_PITCH = 7.4
ROW_PITCH = 11.0
TRACK_PITCH = 1.1
TRACK_WIDTH = 0.5
STRIP_WIDTH = 0.4
STRIP_X = {"b": -1.55, "e": 0.0, "c": 1.55}
TERMINAL_Y = {"b": -1.14, "e": 0.0, "c": 1.13}
RING_OUTER = (-3.15, -3.13, 3.15, 3.58)
RING_WIDTH = 0.5
TRUNK_PITCH = 2.5
TRUNK_WIDTH = 1.0

CAP_PITCH = 33.5
PLATE_STRIP_WIDTH = 2.0
PLATE_STRIP_SPACE = 5.0
TOP_TRUNK_WIDTH = 4.0
LINK_PITCH = 4.0
LINK_WIDTH = 2.0

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def deal(counts):
    """Order units so that every group is spread evenly along the sequence."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for step in range(total):
        name = max(counts, key=lambda n: (step + 1) * counts[n] / total - placed[n])
        placed[name] += 1
        order.append(name)
    return order


def mirrored(counts):
    """Deal half of each count, put odd ones in the middle, then the half again reversed."""
    half = deal({name: count // 2 for name, count in counts.items()})
    centre = [name for name, count in counts.items() if count % 2]
    return half + centre + half[::-1]


def npn_rows():
    """Unit names along each row from the top, None for a dummy."""
    rows = []
    dummies = [None] * NPN_DUMMIES
    for entry in ROWS:
        row_count = {index: math.ceil(sum(NPN[name][3] for name in groups) / ROW_UNITS)
                     for index, groups in enumerate(entry)}
        made = dict.fromkeys(row_count, 0)
        for index in mirrored(row_count):
            groups, count, turn = entry[index], row_count[index], made[index]
            made[index] += 1

            # an even share of every group; the deal starts one group later each row
            first = turn % len(groups)
            groups = groups[first:] + groups[:first]
            share = {name: NPN[name][3] * (turn + 1) // count - NPN[name][3] * turn // count
                     for name in groups}
            rows.append(dummies + mirrored(share) + dummies)
    return rows


def cap_grid():
    """Common-centroid assignment of the capacitor units, ring of dummies included."""
    total = sum(units for _, _, units in CAPS.values())
    best = None
    for rows in range(1, total + 2, 2):
        cols = math.ceil(total / rows)
        cols += 1 - cols % 2
        key = (rows * cols, abs(rows - cols), rows > cols)
        if abs(rows - cols) <= 2 and (best is None or key < best[0]):
            best = (key, rows, cols)
    _, rows, cols = best
    centre = (rows // 2, cols // 2)

    def distance(cell):
        dy, dx = cell[0] - centre[0], cell[1] - centre[1]
        return (dx * dx + dy * dy, math.atan2(dy, dx))

    cells = [(r, c) for r in range(rows) for c in range(cols)]
    pairs = sorted(
        [(cell, (2 * centre[0] - cell[0], 2 * centre[1] - cell[1]))
         for cell in cells if cell < centre],
        key=lambda pair: distance(pair[0]))

    grid = {}
    odd = [name for name in CAPS if CAPS[name][2] % 2]
    if odd:
        grid[centre] = odd.pop(0)
    for name in odd:
        grid[pairs.pop()[0]] = name
    order = deal({name: CAPS[name][2] // 2 for name in CAPS})
    for name, pair in zip(order, pairs):
        grid[pair[0]] = grid[pair[1]] = name

    # shift by one for the ring; unassigned places are dummies
    return rows + 2, cols + 2, {(r + 1, c + 1): name for (r, c), name in grid.items()}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("biquad_core")
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, side):
        self.box(spec, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, spec, text, x, y):
        pin = (spec[0], PIN)
        self.square(pin, x, y, 0.8)
        self.top.shapes(self.layer(pin)).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via_array(self, spec, side, space, x1, y1, x2, y2):
        """Fill a rectangle with as many vias as fit, centred."""
        pitch = side + space
        nx = max(1, int((x2 - x1 - side) / pitch) + 1)
        ny = max(1, int((y2 - y1 - side) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.square(spec, x0 + i * pitch, y0 + j * pitch, side)


def kit_cells(drawing):
    library = db.Layout()
    library.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    npn = drawing.layout.create_cell("npn13G2")
    npn.copy_tree(library.cell("npn13G2"))

    # IHP's PCell library, one variant only. The library preprocesses its
    # sources into the temporary folder under fixed names, so each run gets
    # its own folder to keep two runs from overwriting each other.
    tech = os.path.join(KIT, "libs.tech/klayout/python")
    sys.path += [tech, os.path.join(tech, "pycell4klayout-api/source/python")]
    tempfile.tempdir = tempfile.mkdtemp(prefix="biquad_core_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        side = f"{CAP_SIDE}u"
        cap = drawing.layout.create_cell("cmim", "SG13_dev", {"w": side, "l": side})
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None
    return npn, cap


# Transistor rows

def draw_npn_unit(d, npn, x, y, nets, track_y):
    d.place(npn, x, y)

    # substrate tie on the kit cell's own ring
    x1, y1, x2, y2 = RING_OUTER
    w = RING_WIDTH
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2),
                               (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w)):
        d.box(METAL1, x + bx1, y + by1, x + bx2, y + by2)
        d.via_array(CONT, 0.16, 0.34, x + bx1 + 0.1, y + by1 + 0.1, x + bx2 - 0.1, y + by2 - 0.1)

    # base bar out to the left, collector bar out to the right, on to Metal2
    for terminal, net in zip("cbe", nets):
        sx, ty = x + STRIP_X[terminal], y + TERMINAL_Y[terminal]
        if terminal == "b":
            d.box(METAL1, sx - 0.2, y - 1.26, x - 0.9, y - 1.02)
        if terminal == "c":
            d.box(METAL1, x + 0.9, y + 1.01, sx + 0.2, y + 1.25)
        if terminal != "e":
            d.square(METAL1, sx, ty, 0.4)
            d.square(VIA1, sx, ty, 0.19)
        ny = track_y[net]
        d.box(METAL2, sx - STRIP_WIDTH / 2, min(ty, ny) - 0.25, sx + STRIP_WIDTH / 2, max(ty, ny) + 0.25)
        d.square(VIA2, sx, ny, 0.19)


def draw_npn_rows(d, npn, top_y, x_left):
    rows = npn_rows()
    row_nets = []
    for row in rows:
        nets = []
        for name in row:
            for net in (NPN[name][:3] if name else (NPN_DUMMY_NET,) * 3):
                if net not in nets:
                    nets.append(net)
        row_nets.append(nets)

    # a net gets a vertical trunk when it leaves its row
    trunk_nets = []
    for nets in row_nets:
        for net in nets:
            shared = sum(net in other for other in row_nets) > 1
            if (shared or net in PORTS) and net not in trunk_nets:
                trunk_nets.append(net)
    trunk_x = {net: x_left + k * TRUNK_PITCH for k, net in enumerate(reversed(trunk_nets))}
    x_first = x_left + len(trunk_nets) * TRUNK_PITCH + 6.0
    trunk_span = {}

    for index, (row, nets) in enumerate(zip(rows, row_nets)):
        y = top_y - ROW_PITCH / 2 - index * ROW_PITCH

        # the vss track sits nearest the row's centre line, next to the rail tap
        order = [net for net in nets if net != "vss"]
        order.insert(len(order) // 2, "vss")
        assert len(order) * TRACK_PITCH <= ROW_PITCH - 1.5, f"row {index} needs {len(order)} tracks"
        track_y = {net: y + (k - (len(order) - 1) / 2) * TRACK_PITCH for k, net in enumerate(order)}

        x_last = x_first + (len(row) - 1) * NPN_PITCH
        for k, name in enumerate(row):
            nets = NPN[name][:3] if name else (NPN_DUMMY_NET,) * 3
            draw_npn_unit(d, npn, x_first + k * NPN_PITCH, y, nets, track_y)

        # vss rails along the row, tapped at its left end
        x1, y1, x2, y2 = RING_OUTER
        tap = x_first + x1 - 1.4
        d.box(METAL1, tap - 0.25, y + y1, x_last + x2, y + y1 + RING_WIDTH)
        d.box(METAL1, tap - 0.25, y + y2 - RING_WIDTH, x_last + x2, y + y2)
        d.box(METAL1, tap - 0.25, y + y1, tap + 0.25, y + y2)
        vy = track_y["vss"]
        d.square(VIA1, tap, vy - 0.6, 0.19)
        d.box(METAL2, tap - 0.25, vy - 0.9, tap + 0.25, vy + 0.25)
        d.square(VIA2, tap, vy, 0.19)

        for net, ty in track_y.items():
            left = trunk_x[net] - TRUNK_WIDTH / 2 if net in trunk_x else tap - 0.5
            d.box(METAL3, left, ty - TRACK_WIDTH / 2, x_last + 2.0, ty + TRACK_WIDTH / 2)
            if net in trunk_x:
                d.square(VIA3, trunk_x[net], ty, 0.19)
                low, high = trunk_span.get(net, (ty, ty))
                trunk_span[net] = (min(low, ty), max(high, ty))

    return trunk_x, trunk_span


# Capacitor array

def draw_caps(d, cap, links):
    rows, cols, grid = cap_grid()
    nets = {}
    for r in range(rows):
        for c in range(cols):
            name = grid.get((r, c))
            top, bottom = (CAPS[name][:2] if name else (CAP_DUMMY_NET, CAP_DUMMY_NET))
            nets[(r, c)] = (top, bottom)
            d.place(cap, c * CAP_PITCH, r * CAP_PITCH)

    right = (cols - 1) * CAP_PITCH + CAP_SIDE
    height = (rows - 1) * CAP_PITCH + CAP_SIDE

    # n1 leaves on the left, n2 and one more top-plate net on the right
    tops = {top for top, _ in nets.values()}
    extra = sorted(tops - {"n1", "n2", "vl"})
    assert len(extra) <= 1 and {bottom for _, bottom in nets.values()} <= set(links), "no route for a plate"
    n1_trunk = -10.0
    vl_drop = -4.0
    n2_trunk = right + 4.0
    extra_trunk = right + 12.0
    edge = TOP_TRUNK_WIDTH / 2
    inner = PLATE_STRIP_WIDTH / 2 - 0.5

    # bottom plates: one vl sheet, with islands for plates on other nets
    sheet = db.Region(db.DBox(-7.0, -2.0, right + 1.0, height + 1.0).to_itype(d.layout.dbu))
    for (r, c), (top, bottom) in nets.items():
        if bottom != "vl":
            x, y = c * CAP_PITCH, r * CAP_PITCH
            hole = db.DBox(x - 1.6, y - 1.6, x + CAP_SIDE + 1.6, y + CAP_SIDE + 1.6)
            sheet -= db.Region(hole.to_itype(d.layout.dbu))
    d.top.shapes(d.layer(METAL5)).insert(sheet)

    # islands drop to Metal4 and run down to their link
    for (r, c), (top, bottom) in nets.items():
        if bottom != "vl":
            x, y = c * CAP_PITCH + CAP_SIDE / 2, r * CAP_PITCH
            link_y = links[bottom][0]
            d.via_array(VIA4, 0.19, 0.3, x - 1.0, y + 0.5, x + 1.0, y + 2.5)
            d.box(METAL4, x - 1.0, y + 2.5, x + 1.0, link_y - 1.0)
            d.via_array(VIA4, 0.19, 0.3, x - 1.0, link_y - 1.0, x + 1.0, link_y + 1.0)
            links[bottom][1].extend([x - 1.0, x + 1.0])

    # top plates: TopMetal2 strips along each row
    strip_span = {}
    for r in range(rows):
        y0 = r * CAP_PITCH + CAP_SIDE / 2
        present = [net for net in ["n1", "n2"] + extra + ["vl"]
                   if any(nets[(r, c)][0] == net for c in range(cols))]
        for k, net in enumerate(present):
            sy = y0 + (k - (len(present) - 1) / 2) * (PLATE_STRIP_WIDTH + PLATE_STRIP_SPACE)
            columns = [c for c in range(cols) if nets[(r, c)][0] == net]
            x_low = columns[0] * CAP_PITCH + 0.43
            x_high = columns[-1] * CAP_PITCH + CAP_SIDE - 0.43
            if net == "n1":
                x_low = n1_trunk - edge
            elif net == "vl":
                x_low = vl_drop - edge
            elif net == "n2":
                x_high = n2_trunk + edge
            else:
                x_high = extra_trunk + edge
            d.box(TOPMETAL2, x_low, sy - PLATE_STRIP_WIDTH / 2, x_high, sy + PLATE_STRIP_WIDTH / 2)
            for c in columns:
                x = c * CAP_PITCH
                d.via_array(TOPVIA2, 0.9, 1.1, x + 1.2, sy - inner, x + CAP_SIDE - 1.2, sy + inner)
            low, high = strip_span.get(net, (sy, sy))
            strip_span[net] = (min(low, sy), max(high, sy))

            # vl strips drop onto the bottom-plate sheet beside the array
            if net == "vl":
                d.box(TOPMETAL1, vl_drop - edge, sy - edge, vl_drop + edge, sy + edge)
                d.via_array(TOPVIA2, 0.9, 1.1, vl_drop - edge + 0.5, sy - inner, vl_drop - 0.2, sy + inner)
                d.via_array(TOPVIA1, 0.42, 0.58, vl_drop + 0.9, sy - 1.5, vl_drop + edge - 0.5, sy + 1.5)
            if net in ("n1", "n2"):
                tx = n1_trunk if net == "n1" else n2_trunk
                d.via_array(TOPVIA2, 0.9, 1.1, tx - 1.5, sy - inner, tx + 1.5, sy + inner)

    # TopMetal1 trunks down to the links, the extra net's own on TopMetal2
    for net, tx in (("n1", n1_trunk), ("n2", n2_trunk)):
        link_y = links[net][0]
        d.box(TOPMETAL1, tx - edge, link_y - 1.5, tx + edge, strip_span[net][1] + edge)
        d.via_array(TOPVIA1, 0.42, 0.58, tx - 1.5, link_y - 0.8, tx + 1.5, link_y + 0.8)
        links[net][1].extend([tx - edge, tx + edge])
    for net in extra:
        d.box(TOPMETAL2, extra_trunk - edge, -2.0, extra_trunk + edge, strip_span[net][1] + edge)
        d.label(TOPMETAL2, net, extra_trunk, 0.0)

    # vl link joins the sheet's lower edge
    links["vl"][1].extend([0.0, 10.0])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/biquad_core.gds"
    d = Drawing()
    npn, cap = kit_cells(d)

    # links from the capacitor array to the transistor trunks, one level each
    links = {net: (-5.0 - k * LINK_PITCH, []) for k, net in enumerate(("vl", "n1", "n2", "vss"))}
    draw_caps(d, cap, links)

    rows_top = min(y for y, _ in links.values()) - 4.0
    trunk_x, trunk_span = draw_npn_rows(d, npn, rows_top, x_left=-10.0)

    for net, (low, high) in trunk_span.items():
        x = trunk_x[net]
        if links.get(net, (0, []))[1]:
            link_y, ends = links[net]
            high = link_y
            x_low, x_high = min(ends + [x - 1.0]), max(ends + [x + 1.0])
            d.box(METAL5, x_low, link_y - LINK_WIDTH / 2, x_high, link_y + LINK_WIDTH / 2)
            if net == "vl":
                d.box(METAL5, x_low, link_y - LINK_WIDTH / 2, x_high, -2.0)
            d.via_array(VIA4, 0.19, 0.3, x - 0.5, link_y - 0.8, x + 0.5, link_y + 0.8)
        d.box(METAL4, x - TRUNK_WIDTH / 2, low - 0.5, x + TRUNK_WIDTH / 2, high + 1.0)
        if net in PORTS:
            d.label(METAL4, net, x, low - 0.1)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    d.layout.write(out, options)
    box = d.top.dbbox()
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
