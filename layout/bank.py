# ------------------------------------------------------------------------------
# bank.py   common-centroid band banks and switches
# ------------------------------------------------------------------------------

import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}

# Cut size, space and metal margin of each via layer
CUTS = {
    "Cont":    (0.16, 0.20, 0.07),
    "Via1":    (0.19, 0.29, 0.05),
    "Via2":    (0.19, 0.29, 0.05),
    "Via3":    (0.19, 0.29, 0.05),
    "Via4":    (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.10),
}

# ------------------------------------------------------------------------------
# Array geometry (um)
# ------------------------------------------------------------------------------

UNIT         = 15.0    # MIM side
PLATE        = 0.6     # Metal5 bottom plate beyond MIM
TOP_OVERHANG = 0.06    # cmim TopMetal1 beyond MIM
GAP          = 1.8     # MIM to MIM
WIDE_GAP     = 5.04    # MIM to MIM between a master and a slave column
SHIELD_WIDTH = 1.64    # TopMetal1 vdd strip in a wide gap
PITCH        = UNIT + GAP
COLUMNS      = 8
ROWS         = 9
SPARE_CUT    = 1.5     # spare MIM shortened by this, for its TopVia1 row
RING_Y       = 1.0     # bottom ring row MIM
BOTTOM_GAP   = 10.9    # bottom ring row MIM to array MIM, holds the node buses
ARRAY_X      = 40.0    # left ring column MIM
BASE         = RING_Y + UNIT + BOTTOM_GAP

# Node buses and vdd shields below the array, (bottom, top) relative to the
# array's bottom MIM edge. Every bus keeps 0.6 um to vdd Metal5 on each side
# to give both nodes the same surroundings. For the same reason the strips of
# both sides run down to the lower shield, over the other side's track.
UPPER_SHIELD  = (-2.2, -1.2)
SLAVE_BUS     = (-4.8, -2.8)
MIDDLE_SHIELD = (-6.0, -5.4)
MASTER_BUS    = (-8.6, -6.6)
LOWER_SHIELD  = (-9.8, -9.2)
STRIP_BOTTOM  = -9.2
CLEARANCE     = 0.6
PIN_WIDTH     = 1.0

# Bus dives under the other side's columns
DIVE_PAD      = (-0.8, 0.2)    # via pad about the MIM edge of the own column
DIVE_HEIGHT   = 1.0            # Metal3

# Metal4 track slots under a column, left to right, relative to its MIM
SLOTS        = [(1.75, 3.25), (6.75, 8.25), (11.75, 13.25)]
GAP_STRIP    = 1.0     # Metal4 vdd strip in a wide gap, between the sides' tracks
BRIDGE       = 1.5     # Cf plate into the Metal5 gap shield

# Column pattern, left to right
SIDES        = "SMMSMSSM"

# Master's columns: units bottom to top (capacitor f, a, b, c or spare s) and
# track slots left to right (- for none). Every capacitor is placed
# symmetrically about the centre row. Cb is centred in x too. Ca sits 2.26 um
# right of the centre, Cc 2.10 um left and Cf 3.34 um left, the closest the
# uneven column pitch allows with three Cf units. Cf lies in the centre row
# and its plates join the vdd shield of the next wide gap, so it needs no
# track.
MASTER_COLUMNS = {
    1: ("bcccfcccb", "-cb"),
    2: ("abacfcaba", "cba"),
    4: ("ccsbsbscc", "bc-"),
    7: ("cabcfcbac", "cab"),
}

# Bottom-plate buses, a band of three per side across the array. The bands
# sit in the row gaps next to the centre row, the slave's as the master's
# image through the array centre, so its order is reversed. A bus is Metal3
# under its own columns and drops to Metal2 between vdd guards, under a
# Metal3 vdd cover, where it passes the other side's.
PLATE_ORDER   = "abc"        # master's, bottom to top
PLATE_WIDTH   = 1.5
PLATE_SPACE   = 0.6
BAND_OFFSET   = 8.4          # band centre to array centre
GUARD_WIDTH   = 0.6          # Metal2 vdd line each side of a Metal2 run
COVER_MARGIN  = 1.0          # cover beyond the guards, in y
PATCH         = (0.5, 1.0)   # Metal4 over a pad-to-cover slit, beyond each edge
PAD_WIDTH     = 1.5          # Via2 pad at each end of a Metal2 run
PAD_INSET     = 0.3          # own MIM edge to pad, in a wide gap
PAD_SPACE     = 0.3          # pad to cover
COVER_REACH   = WIDE_GAP - PAD_INSET - PAD_WIDTH - PAD_SPACE
RING_REACH    = 5.0          # cover beyond the other side's MIM, under a ring column

# ------------------------------------------------------------------------------
# Switch geometry (um)
# ------------------------------------------------------------------------------

GATE_LENGTH  = 0.45
FINGER_WIDTH = 10.0
FINGER_PITCH = 0.83
CONTACT      = 0.16
CONTACT_X    = 0.07    # Activ edge to first contact
FIRST_POLY   = 0.34    # Activ edge to first finger
POLY_END     = 0.18    # PCell gate end cap beyond Activ
BAR_SPACE    = 0.18    # gate end to the other band's poly bar
BAR_HEIGHT   = 0.4
TAP_GAP      = 1.1     # Activ edge to well tap
TAP_HEIGHT   = 0.6
STRIP_WIDTH  = 0.29    # source and drain Metal1, wide enough for Via1
DEVICE_X     = 10.0
DEVICE_Y     = BASE + 8.5
DEVICE_PITCH = 12.8
WELL_MARGIN  = 0.62
VDD_TRUNK    = (0.6, 3.6)
BAND0_TRUNK  = (4.4, 5.6)
BAND1_TRUNK  = (6.4, 7.6)
BAND0_BUS    = (BASE + 1.0, BASE + 2.0)
BAND1_BUS    = (BASE + 3.0, BASE + 4.0)
STRAP        = (0.0, 2.0)

# Devices bottom to top: name, fingers, contact row nets (repeating), finger
# gates (repeating, 1 = band1, 0 = band0), terminal buses and drain jog
DEVICES = [
    ("cc", 20, ["vdd", "sc", "c", "sc"], [0, 1, 1, 0],
     [("vdd", 0.3, 3.1), ("sc", 3.6, 6.4), ("c", 6.9, 9.7)], (28.4, 31.4)),
    ("cb", 6, ["vdd", "b"], [1],
     [("vdd", 0.3, 4.7), ("b", 5.3, 9.7)], (32.0, 35.0)),
    ("ca", 12, ["vdd", "a"], [1, 0],
     [("vdd", 0.3, 4.7), ("a", 5.3, 9.7)], (35.6, 38.6)),
]

def um(value):
    """Converts um to database units on the 5 nm grid."""
    units = int(round(value * 1000))
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Drawing:
    """Rectangles in um, mirrored about centre for the slave side."""

    def __init__(self, layout, cell, centre):
        self.layout = layout
        self.cell   = cell
        self.centre = centre
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.mirror = False

    def box(self, x1, y1, x2, y2):
        if self.mirror:
            x1, x2 = 2 * self.centre - x2, 2 * self.centre - x1
        return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))

    def rect(self, layer, x1, y1, x2, y2):
        shape = self.box(x1, y1, x2, y2)
        self.cell.shapes(self.layers[layer]).insert(shape)
        return shape

    def cuts(self, layer, x1, y1, x2, y2, margin=None):
        """Fills a box with a centred via array, the metal margin inside."""
        size, space, default = CUTS[layer]
        margin = default if margin is None else margin
        columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
        rows    = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x1}, {y1}, {x2}, {y2})")
        step = size + space
        left   = snap((x1 + x2 - columns * step + space) / 2)
        bottom = snap((y1 + y2 - rows * step + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * step
                y = bottom + row * step
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Via stack from Metal bottom to Metal top over one box."""
        for level in range(bottom, top):
            self.rect(f"Metal{level}", x1, y1, x2, y2)
            self.cuts(f"Via{level}", x1, y1, x2, y2)
        self.rect(f"Metal{top}", x1, y1, x2, y2)

    def place(self, child, x, y):
        """Instance at (x, y) of its origin, mirrored on the slave side."""
        if self.mirror:
            trans = pya.Trans(pya.Trans.M90, um(2 * self.centre - x), um(y))
        else:
            trans = pya.Trans(um(x), um(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))


def snap(value):
    return round(value / 0.005) * 0.005


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found: is the SG13_dev library loaded?")
    return cell


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def gap_after(index):
    """MIM to MIM space right of column index."""
    if 0 <= index < COLUMNS - 1 and SIDES[index] != SIDES[index + 1]:
        return WIDE_GAP
    return GAP


def column_x(index):
    """MIM left edge of array column index (ring columns are -1 and COLUMNS)."""
    return ARRAY_X + sum(UNIT + gap_after(k) for k in range(-1, index))


def array_y(row):
    return BASE + row * PITCH


def ring_top_y():
    return array_y(ROWS - 1) + PITCH


def draw_ring(drawing, unit):
    """Dummy units with both plates on one Metal5/TopMetal1 ring."""
    left, right = column_x(-1), column_x(COLUMNS)
    bottom, top = RING_Y, ring_top_y()
    places = [(column_x(k), y) for k in range(-1, COLUMNS + 1) for y in (bottom, top)]
    places += [(x, array_y(row)) for x in (left, right) for row in range(ROWS)]
    for x, y in places:
        drawing.place(unit, x, y)

    # plates, top tied to bottom
    for over, layer in ((PLATE, "Metal5"), (TOP_OVERHANG, "TopMetal1")):
        drawing.rect(layer, left - over, bottom - over, right + UNIT + over, bottom + UNIT + over)
        drawing.rect(layer, left - over, top - over, right + UNIT + over, top + UNIT + over)
        drawing.rect(layer, left - over, bottom - over, left + UNIT + over, top + UNIT + over)
        drawing.rect(layer, right - over, bottom - over, right + UNIT + over, top + UNIT + over)
    for k in range(-1, COLUMNS):
        x = column_x(k) + UNIT + gap_after(k) / 2
        for y in (bottom, top):
            drawing.cuts("TopVia1", x - 0.3, y + 0.5, x + 0.3, y + UNIT - 0.5, margin=0)

    # vdd shields between the buses
    # The Metal3 copies separate the dives of the two buses, which overlap in x.
    drawing.rect("Metal5", left, bottom + UNIT, right + UNIT, BASE + LOWER_SHIELD[1])
    for y1, y2 in (UPPER_SHIELD, MIDDLE_SHIELD):
        drawing.rect("Metal5", left, BASE + y1, right + UNIT, BASE + y2)
    for y1, y2 in (UPPER_SHIELD, MIDDLE_SHIELD, LOWER_SHIELD):
        drawing.rect("Metal3", left + 1.0, BASE + y1, right + UNIT - 1.0, BASE + y2)
        for x in (left, right):
            drawing.stack(3, 5, x + 1.0, BASE + y1, x + UNIT - 1.0, BASE + y2)

    # vdd shields between master and slave columns
    for k in range(COLUMNS - 1):
        if gap_after(k) == WIDE_GAP:
            x = column_x(k + 1) - WIDE_GAP / 2
            drawing.rect("TopMetal1", x - SHIELD_WIDTH / 2, bottom + UNIT,
                         x + SHIELD_WIDTH / 2, top)
            half = WIDE_GAP / 2 - PLATE - CLEARANCE
            drawing.rect("Metal5", x - half, BASE + UPPER_SHIELD[0], x + half, top)
            drawing.rect("Metal4", x - GAP_STRIP / 2, array_y(0),
                         x + GAP_STRIP / 2, array_y(ROWS - 1) + UNIT)
            drawing.cuts("Via4", x - GAP_STRIP / 2, array_y(0),
                         x + GAP_STRIP / 2, array_y(ROWS - 1) + UNIT)

    # bottom row to the vdd strap
    for k in range(-1, COLUMNS + 1):
        x = column_x(k)
        for x1, x2 in ((1.0, 5.0), (10.0, 14.0)):
            drawing.rect("Metal4", x + x1, 0.5, x + x2, 1.9)
            drawing.cuts("Via4", x + x1, 0.5, x + x2, 1.9)
            drawing.cuts("Via3", x + x1, 0.5, x + x2, 1.9)


def draw_column(drawing, index, pattern, tracks, unit, spare, buses):
    """One side's column: units, top-plate strip, bottom-plate tracks."""
    x = column_x(index)
    for row, kind in enumerate(pattern):
        y = array_y(row)
        if kind == "s":
            # LVS drops the spare MIM because both its plates are tied to the node.
            drawing.place(spare, x, y + SPARE_CUT)
            drawing.rect("Metal5", x - PLATE, y - PLATE, x + UNIT + PLATE, y + SPARE_CUT)
            drawing.cuts("TopVia1", x + 0.42, y - 0.5, x + UNIT - 0.42, y + SPARE_CUT - 0.6,
                         margin=0)
            continue
        drawing.place(unit, x, y)
        if kind == "f":
            if gap_after(index - 1) == WIDE_GAP:
                drawing.rect("Metal5", x - BRIDGE, y, x, y + UNIT)
            else:
                drawing.rect("Metal5", x + UNIT, y, x + UNIT + BRIDGE, y + UNIT)
            continue
        x1, x2 = SLOTS[tracks.index(kind)]
        drawing.cuts("Via4", x + x1, y + 6.0, x + x2, y + 9.0)

    # top plates
    drawing.rect("TopMetal1", x - TOP_OVERHANG, array_y(0) + STRIP_BOTTOM,
                 x + UNIT + TOP_OVERHANG, array_y(ROWS - 1) + UNIT + TOP_OVERHANG)

    # bottom-plate tracks
    for slot, kind in enumerate(tracks):
        if kind == "-":
            continue
        x1, x2 = SLOTS[slot]
        drawing.rect("Metal4", x + x1, array_y(0), x + x2, array_y(ROWS - 1) + UNIT)
        if kind in buses:
            y1, y2 = buses[kind]
            drawing.cuts("Via3", x + x1, y1, x + x2, y2)


def plate_buses(side):
    """Bottom-plate bus (bottom, top) of each capacitor on one side."""
    centre = (array_y(0) + array_y(ROWS - 1) + UNIT) / 2
    centre += BAND_OFFSET if side == "S" else -BAND_OFFSET
    order = PLATE_ORDER if side == "M" else PLATE_ORDER[::-1]
    pitch = PLATE_WIDTH + PLATE_SPACE
    bottom = centre - (len(order) * pitch - PLATE_SPACE) / 2
    return {kind: (bottom + k * pitch, bottom + k * pitch + PLATE_WIDTH)
            for k, kind in enumerate(order)}


def gap_strips():
    """x spans of the Metal4 vdd strips in the wide gaps."""
    strips = []
    for k in range(COLUMNS - 1):
        if gap_after(k) == WIDE_GAP:
            x = column_x(k + 1) - WIDE_GAP / 2
            strips.append((x - GAP_STRIP / 2, x + GAP_STRIP / 2))
    return strips


def draw_plate_buses(drawing, buses, jogs):
    """One side's bottom-plate buses from the switch jogs to the far column."""
    lowest  = min(y1 for y1, _ in buses.values()) - PLATE_SPACE
    highest = max(y2 for _, y2 in buses.values()) + PLATE_SPACE
    guards  = [(lowest - GUARD_WIDTH, lowest), (highest, highest + GUARD_WIDTH)]
    bottom  = lowest - GUARD_WIDTH - COVER_MARGIN
    top     = highest + GUARD_WIDTH + COVER_MARGIN

    # covers over the other side's column groups
    groups = []
    for index in range(COLUMNS):
        if index in MASTER_COLUMNS:
            continue
        if groups and groups[-1][-1] == index - 1:
            groups[-1].append(index)
        else:
            groups.append([index])
    covers = []
    for group in groups:
        left  = column_x(group[0]) - (RING_REACH if group[0] == 0 else COVER_REACH)
        right = column_x(group[-1]) + UNIT + (RING_REACH if group[-1] == COLUMNS - 1
                                              else COVER_REACH)
        covers.append((left, right))
        drawing.rect("Metal3", left, bottom, right, top)
        for x1, x2 in gap_strips():
            if x1 < right and x2 > left:
                drawing.cuts("Via3", max(x1, left), bottom, min(x2, right), top)

        # The guards take the fringe field of the outer buses' Metal2 edges,
        # which otherwise reaches the other side's tracks beyond the cover.
        for y1, y2 in guards:
            drawing.rect("Metal2", left, y1, right, y2)
            drawing.cuts("Via2", left, y1, right, y2)

        # Metal4 closes the slits between pads and cover, through which the
        # other side's plates would see the Metal2 bus.
        for x1, x2 in ((left - PAD_SPACE - PATCH[0], left + PATCH[1]),
                       (right - PATCH[1], right + PAD_SPACE + PATCH[0])):
            drawing.rect("Metal4", x1, bottom, x2, top)
            # In a wide gap the strip's cuts already tie the patch, and a
            # second array would overlap them.
            if not any(a < x2 and b > x1 for a, b in gap_strips()):
                drawing.cuts("Via3", max(x1, left), bottom, min(x2, right), top)

    # buses, Metal2 under the covers
    for kind, (y1, y2) in buses.items():
        far = max(i for i, (_, tracks) in MASTER_COLUMNS.items() if kind in tracks)
        _, tracks = MASTER_COLUMNS[far]
        end = column_x(far) + SLOTS[tracks.index(kind)][1]
        start = jogs[kind][0]
        for left, right in covers:
            pads = [(left - PAD_SPACE - PAD_WIDTH, left - PAD_SPACE),
                    (right + PAD_SPACE, right + PAD_SPACE + PAD_WIDTH)]
            drawing.rect("Metal3", start, y1, pads[0][1], y2)
            drawing.rect("Metal2", pads[0][0], y1, pads[1][1], y2)
            for x1, x2 in pads:
                drawing.cuts("Via2", x1, y1, x2, y2)
            start = pads[1][0]
        drawing.rect("Metal3", start, y1, end, y2)


def draw_node(drawing, columns, bus):
    """Top-plate strips joined on a Metal5 bus below the array, Metal4 pin."""
    base = array_y(0)
    y1, y2 = base + bus[0], base + bus[1]
    middle = (y1 + y2) / 2
    for index in columns:
        x = column_x(index)
        drawing.cuts("TopVia1", x + 0.42, max(y1 + 0.1, base + STRIP_BOTTOM + 0.42),
                     x + UNIT - 0.42, y2 - 0.1, margin=0)

    # bus and vdd covers
    # The bus dives to Metal3 under the other side's columns, below a vdd
    # cover, to keep their TopMetal1 strips off it.
    start = column_x(columns[0]) - TOP_OVERHANG
    end   = column_x(columns[-1]) + UNIT + TOP_OVERHANG
    pieces = []
    covers = [(column_x(-1), start - CLEARANCE), (end + CLEARANCE, column_x(COLUMNS) + UNIT)]
    for left, right in zip(columns, columns[1:]):
        if right == left + 1:
            continue
        edge_left, edge_right = column_x(left) + UNIT, column_x(right)
        pads = [(edge_left + DIVE_PAD[0], edge_left + DIVE_PAD[1]),
                (edge_right - DIVE_PAD[1], edge_right - DIVE_PAD[0])]
        pieces.append((start, pads[0][1]))
        covers.append((pads[0][1] + CLEARANCE, pads[1][0] - CLEARANCE))
        start = pads[1][0]
        drawing.rect("Metal3", pads[0][0], middle - DIVE_HEIGHT / 2,
                     pads[1][1], middle + DIVE_HEIGHT / 2)
        for x1, x2 in pads:
            drawing.rect("Metal4", x1, y1, x2, y2)
            drawing.cuts("Via4", x1, y1, x2, y2)
            drawing.cuts("Via3", x1, middle - DIVE_HEIGHT / 2, x2, middle + DIVE_HEIGHT / 2)
    pieces.append((start, end))
    for x1, x2 in pieces:
        drawing.rect("Metal5", x1, y1, x2, y2)
    for x1, x2 in covers:
        drawing.rect("Metal5", x1, y1 - CLEARANCE, x2, y2 + CLEARANCE)

    # pin
    # The pin sits under the outer column, beyond the end of the other bus,
    # and both pins reach the upper track to load both nodes alike.
    pin_x = column_x(columns[-1]) + UNIT / 2
    pin = drawing.rect("Metal4", pin_x - PIN_WIDTH / 2, 0.0, pin_x + PIN_WIDTH / 2,
                       base + max(SLAVE_BUS[1], MASTER_BUS[1]))
    drawing.cuts("Via4", pin_x - PIN_WIDTH / 2, y1, pin_x + PIN_WIDTH / 2, y2)
    return pin


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def device_width(fingers):
    return fingers * FINGER_PITCH + 2 * CONTACT_X + CONTACT


def draw_switches(drawing, devices, plate_buses, jog_tops):
    """One side's switches, their taps and their trunks."""
    widest = max(device_width(fingers) for _, fingers, *_ in DEVICES)
    left, right = DEVICE_X, DEVICE_X + widest
    taps = []
    band_bars = {0: [], 1: []}
    for level, (name, fingers, rows, gates, buses, jog) in enumerate(DEVICES):
        y = DEVICE_Y + level * DEVICE_PITCH
        drawing.place(devices[name], DEVICE_X, y)
        taps.append(y - TAP_GAP - TAP_HEIGHT)

        # source and drain strips
        for row in range(fingers + 1):
            centre = DEVICE_X + CONTACT_X + CONTACT / 2 + row * FINGER_PITCH
            x1, x2 = centre - STRIP_WIDTH / 2, centre + STRIP_WIDTH / 2
            drawing.rect("Metal1", x1, y, x2, y + FINGER_WIDTH)
            net = rows[row % len(rows)]
            for bus_net, y1, y2 in buses:
                if bus_net == net:
                    drawing.cuts("Via1", x1, y + y1, x2, y + y2)

        # terminal buses
        for bus_net, y1, y2 in buses:
            x1, x2 = DEVICE_X, DEVICE_X + device_width(fingers)
            if bus_net == "vdd":
                x1, x2 = VDD_TRUNK[0], ARRAY_X + UNIT - 1.0
                drawing.stack(2, 4, VDD_TRUNK[0], y + y1, VDD_TRUNK[1], y + y2)
                drawing.stack(2, 5, ARRAY_X + 1.0, y + y1, x2, y + y2)
            elif bus_net != "sc":
                x2 = jog[1]
                drawing.stack(2, 4, jog[0], y + y1, jog[1], y + y2)
            drawing.rect("Metal2", x1, y + y1, x2, y + y2)

        # gates
        for band in (0, 1):
            chosen = [i for i in range(1, fingers + 1) if gates[(i - 1) % len(gates)] == band]
            if not chosen:
                continue
            if band:
                reach = (y + FINGER_WIDTH + POLY_END, y + FINGER_WIDTH + POLY_END + BAR_SPACE)
                bar   = reach[1]
            else:
                reach = (y - POLY_END - BAR_SPACE, y - POLY_END)
                bar   = reach[0] - BAR_HEIGHT
            first = DEVICE_X + FIRST_POLY + (chosen[0] - 1) * FINGER_PITCH
            last  = DEVICE_X + FIRST_POLY + (chosen[-1] - 1) * FINGER_PITCH + GATE_LENGTH
            drawing.rect("GatPoly", first, bar, last, bar + BAR_HEIGHT)
            for i in chosen:
                x = DEVICE_X + FIRST_POLY + (i - 1) * FINGER_PITCH
                drawing.rect("GatPoly", x, reach[0], x + GATE_LENGTH, reach[1])
                middle = x + GATE_LENGTH / 2
                drawing.rect("Cont", middle - CONTACT / 2, bar + 0.12,
                             middle + CONTACT / 2, bar + 0.28)
            trunk = BAND1_TRUNK if band else BAND0_TRUNK
            drawing.rect("Metal1", trunk[0], bar + 0.05, last, bar + 0.35)
            drawing.stack(1, 4, trunk[0], bar + 0.05, trunk[1], bar + 0.35)
            band_bars[band].append(bar + 0.35)

        # drain jog to the plate bus
        for bus_net, y1, y2 in buses:
            if bus_net in plate_buses:
                b1, b2 = plate_buses[bus_net]
                drawing.rect("Metal4", jog[0], y + y1, jog[1], jog_tops[bus_net])
                drawing.cuts("Via3", jog[0], b1, jog[1], b2)
    taps.append(DEVICE_Y + (len(DEVICES) - 1) * DEVICE_PITCH + FINGER_WIDTH + TAP_GAP)

    # well taps
    for y in taps:
        drawing.rect("Activ", left, y, right, y + TAP_HEIGHT)
        drawing.cuts("Cont", left, y, right, y + TAP_HEIGHT)
        drawing.rect("Metal1", VDD_TRUNK[0], y + 0.05, right, y + TAP_HEIGHT - 0.05)
        drawing.stack(1, 4, VDD_TRUNK[0], y + 0.05, VDD_TRUNK[1], y + TAP_HEIGHT - 0.05)
    well = (left - WELL_MARGIN, taps[0] - WELL_MARGIN,
            right + WELL_MARGIN, taps[-1] + TAP_HEIGHT + WELL_MARGIN)
    drawing.rect("NWell", *well)
    drawing.rect("ThickGateOx", *well)

    # trunks
    drawing.rect("Metal4", VDD_TRUNK[0], STRAP[0], VDD_TRUNK[1], taps[-1] + TAP_HEIGHT - 0.05)
    drawing.cuts("Via3", VDD_TRUNK[0], STRAP[0], VDD_TRUNK[1], STRAP[1])
    drawing.rect("Metal4", BAND0_TRUNK[0], BAND0_BUS[0], BAND0_TRUNK[1], max(band_bars[0]))
    drawing.cuts("Via3", BAND0_TRUNK[0], BAND0_BUS[0], BAND0_TRUNK[1], BAND0_BUS[1])
    drawing.rect("Metal4", BAND1_TRUNK[0], BAND1_BUS[0], BAND1_TRUNK[1], max(band_bars[1]))
    drawing.cuts("Via3", BAND1_TRUNK[0], BAND1_BUS[0], BAND1_TRUNK[1], BAND1_BUS[1])


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw_bank_pair(layout):
    """Draws cell bank_pair in layout; returns (cell, pins)."""

    # PCells
    unit  = pcell(layout, "cmim", {"w": "15u", "l": "15u"})
    spare = pcell(layout, "cmim", {"w": "15u", "l": f"{UNIT - SPARE_CUT:g}u"})
    devices = {}
    for name, fingers, *_ in DEVICES:
        devices[name] = pcell(layout, "pmosHV", {"w":  f"{fingers * FINGER_WIDTH:g}u",
                                                 "l":  f"{GATE_LENGTH:g}u",
                                                 "ng": str(fingers)})

    cell = layout.create_cell("bank_pair")
    centre = (column_x(-1) + column_x(COLUMNS) + UNIT) / 2
    width = 2 * centre
    drawing = Drawing(layout, cell, centre)
    assert "".join("M" if i in MASTER_COLUMNS else "S" for i in range(COLUMNS)) == SIDES

    draw_ring(drawing, unit)

    # both sides, the slave as the master's mirror image
    pins = {}
    jogs = {buses[-1][0]: jog for *_, buses, jog in DEVICES}

    # Both sides' jogs run up to the higher of the two buses, so that they
    # match in length and each crosses the same buses of its own side.
    jog_tops = {kind: max(plate_buses(side)[kind][1] for side in "MS") for kind in PLATE_ORDER}
    for side, node, bus in (("M", "lpm", MASTER_BUS), ("S", "lps", SLAVE_BUS)):
        drawing.mirror = side == "S"
        buses = plate_buses(side)
        for index, (pattern, tracks) in MASTER_COLUMNS.items():
            draw_column(drawing, index, pattern, tracks, unit, spare, buses)
        pins[node] = (drawing.layers["Metal4"], draw_node(drawing, sorted(MASTER_COLUMNS), bus))
        draw_plate_buses(drawing, buses, jogs)
        draw_switches(drawing, devices, buses, jog_tops)
    drawing.mirror = False

    # straps along the edges
    metal3 = drawing.layers["Metal3"]
    pins["vdd"]   = (metal3, drawing.rect("Metal3", 0.0, STRAP[0], width, STRAP[1]))
    pins["band0"] = (metal3, drawing.rect("Metal3", 0.0, BAND0_BUS[0],
                                          width - BAND0_TRUNK[0], BAND0_BUS[1]))
    pins["band1"] = (metal3, drawing.rect("Metal3", 0.0, BAND1_BUS[0],
                                          width - BAND1_TRUNK[0], BAND1_BUS[1]))
    return cell, pins
