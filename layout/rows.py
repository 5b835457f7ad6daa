# ------------------------------------------------------------------------------
# rows.py   matched device rows of the section pair
# ------------------------------------------------------------------------------

# Master halves are wired upwards and slave halves downwards, so that no
# channel carries both sides. Each side joins its PMOS and NMOS channels at its
# own end of the cell, the master on the left and the slave on the right.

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
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
}

# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

VIA          = 190     # Via1, Via2, Via3 cut
CONT         = 160
PAD          = 290     # Metal1 under a Via1
STRAP        = 200     # vertical Metal2
TRACK        = 300     # horizontal Metal3
PITCH        = 700
TRACK_OVER   = 300     # track beyond its last Via2
RAIL         = 2000    # vdd and vss Metal3 straps
RAIL_EDGE    = 550     # rail edge to the nearest track centre, as at a shield
CHANNEL_EDGE = 1500    # tap row to the nearest track centre
SHIELD_PITCH = 700     # last track, vss shield, vdd shield, first track
PIN_LENGTH   = 1000
LP_PIN       = 1000    # Metal4 width of lpm and lps
LP_X         = 500     # lpm column from the left edge, lps from the right
LP_VIAS      = (-230, 230)
RISER_X      = 1900    # first master riser from the left edge
RISER_PITCH  = 650
TAP_PITCH    = 500     # tap riser to the columns on both sides of it
PORT_CLEAR   = 1000    # port tracks stop at least this far inside the rows' far end
SHARED_GAP   = 2000    # between stack-node tracks on one level

GAP_WELL     = 500     # Activ space inside one NWell
GAP_WELLS    = 3040    # Activ space across NWells of two nets, 2 x 0.62 + 1.8
GAP_NMOS     = 1500    # NMOS halves, around a shield column
NMOS_INSET   = 8000    # NMOS row ends inside the PMOS row ends, clear of the risers
WELL_OVER    = 620     # NWell over P+ Activ
PSD_OVER_X   = 180
PSD_OVER_Y   = 400
OXIDE_OVER   = 300     # ThickGateOx beyond the ptap rows
OVERLAP      = 100     # supply strip into a device strip or a tap

# outward side of a half, as depth from its Activ edge (negative: outside)
POLY_BAR     = (-600, -150)
GATE_CONT    = (-530, -370)
GATE_METAL1  = (-1000, -320)
GATE_VIA     = (-950, -760)
STRIP_METAL1 = (0, 400)
STRIP_VIA    = (100, 290)
ENDCAP       = 50

# tap rows on both sides of each device row
TAP_LENGTH   = 1000    # ntap and ptap Activ height
TAP_GAP      = 1200    # tallest Activ to the tap Activ, clear of the gate contacts
TAP_METAL    = 30      # tap Metal1 inside its Activ, top and bottom
TAP_BAR      = 70      # Metal1 bar over a tap, in from the device Activ
WELL_TAP     = 700     # NWell beyond an ntap, NW.e1 under ThickGateOx
NTAP_WIDTH   = 1000    # own-well ntap
TAP_INSET    = 200     # vdd ntap inside its run (NBL.d against a foreign well)
COLUMN       = 200     # Metal1 shield between halves
RAIL_VIAS    = (-400, 400)

# grounded shields inside the tap branch halves
GUARD        = 160     # Metal1 over a gate, grounded at the inner tap bar
GUARD_GAP    = 205     # guard to the drain strip
NARROW_PAD   = 210     # Metal1 under a strip Via1 beside a guard
GATE_INSET   = 240     # gate contact from the outer edge of the first finger
GATE_REACH   = 300     # NMOS gate strap depth into the Activ
DRAIN_GUARD  = 400     # depth of the Metal2 guard beside a PMOS drain strap

# ------------------------------------------------------------------------------
# Devices of one section (half sizes)
# ------------------------------------------------------------------------------

# name: (kind, half w, l, fingers, drain, gate, source, well)
DEVICES = {
    "M1a":  ("p", "11.7u",  "0.975u", 2, "in",   "in",  "vdd",  "vdd"),
    "M2a":  ("p", "11.7u",  "0.975u", 2, "nda",  "v2n", "in",   "in"),
    "MP1a": ("p", "11.7u",  "0.975u", 2, "tc1a", "in",  "vdd",  "vdd"),
    "MQ1a": ("p", "11.7u",  "0.975u", 2, "tap",  "vcp", "tc1a", "tc1a"),
    "MP2a": ("p", "14.64u", "1.22u",  2, "out",  "in",  "vdd",  "vdd"),
    "MP3a": ("p", "14.64u", "1.22u",  2, "lp",   "in",  "vdd",  "vdd"),
    "M1b":  ("p", "11.7u",  "0.975u", 2, "lp",   "lp",  "vdd",  "vdd"),
    "M2b":  ("p", "11.7u",  "0.975u", 2, "ndb",  "v2n", "lp",   "lp"),
    "MP1b": ("p", "11.7u",  "0.975u", 2, "out",  "lp",  "vdd",  "vdd"),
    "MP2b": ("p", "11.7u",  "0.975u", 2, "out",  "lp",  "vdd",  "vdd"),
    "DM1":  ("p", "11.7u",  "0.975u", 2, "out",  "out", "vdd",  "vdd"),
    "DM2":  ("p", "11.7u",  "0.975u", 2, "ndd",  "v2n", "out",  "out"),
    "DMP1": ("p", "7.8u",   "0.975u", 2, "vdd",  "out", "vdd",  "vdd"),
    "DMP2": ("p", "9.76u",  "1.22u",  2, "vdd",  "out", "vdd",  "vdd"),
    "DMP3": ("p", "9.76u",  "1.22u",  2, "vdd",  "out", "vdd",  "vdd"),
    "MCda": ("n", "4u",     "0.5u",   1, "nda",  "vcn", "nsa",  "vss"),
    "MNda": ("n", "3.75u",  "2.5u",   1, "nsa",  "nda", "vss",  "vss"),
    "MC1a": ("n", "4u",     "0.5u",   1, "tap",  "vct", "ns1a", "vss"),
    "MN1a": ("n", "3.75u",  "2.5u",   1, "ns1a", "nda", "vss",  "vss"),
    "MC2a": ("n", "4u",     "0.5u",   1, "out",  "vcn", "ns2a", "vss"),
    "MN2a": ("n", "3.75u",  "2.5u",   1, "ns2a", "nda", "vss",  "vss"),
    "MC3a": ("n", "4u",     "0.5u",   1, "lp",   "vcn", "ns3a", "vss"),
    "MN3a": ("n", "3.75u",  "2.5u",   1, "ns3a", "nda", "vss",  "vss"),
    "MCdb": ("n", "4u",     "0.5u",   1, "ndb",  "vcn", "nsb",  "vss"),
    "MNdb": ("n", "3.75u",  "2.5u",   1, "nsb",  "ndb", "vss",  "vss"),
    "MC1b": ("n", "4u",     "0.5u",   1, "out",  "vcn", "ns1b", "vss"),
    "MN1b": ("n", "3.75u",  "2.5u",   1, "ns1b", "ndb", "vss",  "vss"),
    "MC2b": ("n", "4u",     "0.5u",   1, "out",  "vcn", "ns2b", "vss"),
    "MN2b": ("n", "3.75u",  "2.5u",   1, "ns2b", "ndb", "vss",  "vss"),
    "DMCd": ("n", "4u",     "0.5u",   1, "ndd",  "vcn", "nsd",  "vss"),
    "DMNd": ("n", "3.75u",  "2.5u",   1, "nsd",  "ndd", "vss",  "vss"),
}

# Rows, left to right. Groups on the same nets sit side by side (the gate-only
# dummies, MP1b and MP2b), which keeps mo and so close to each other.
PMOS_ROW = ["DMP2", "DMP3", "DMP1", "DM1", "MP2a", "M1a", "MP1a",
            "MQ1a", "M2a", "M2b", "DM2",
            "M1b", "MP3a", "MP1b", "MP2b"]
NMOS_ROW = ["MCda", "MNda", "MN1a", "MC1a", "MC2a", "MN2a", "MN3a", "MC3a",
            "MCdb", "MNdb", "MN1b", "MC1b", "MC2b", "MN2b", "DMNd", "DMCd"]

# Channel levels, counted outwards from the row, with empty levels (None) that
# keep the capacitance of lp, nda and ndb down. The first level of every
# channel is a grounded shield, because the nearest track otherwise couples to
# the other side's diffusions and gates along the whole row. Riser nets keep one
# level offset between the PMOS and NMOS channels, which makes the master and
# slave risers equally long.
#
# The tap track is the outermost of both channels, beside its own cascode nets
# and the rail or the middle shield. Only the tap's own straps then cross other
# tracks, and no strap of a section node passes under the tap. The master's tap
# swings by some hundred mV, and coupling into its own section detunes the
# master alone. The empty NMOS levels between ndd and vct keep the tap at the
# riser offset, and the empty PMOS level between ndd and in keeps the dummy's
# node off the input.
PMOS_TRACKS = ["shield", None, "lp", None, "out", None, "nda", None, "ndb",
               None, "ndd", None, "in", "v2n", "vcp", "tc1a", "tap"]
NMOS_TRACKS = ["vcn", None, "lp", None, "out", None, "nda", None, "ndb",
               None, "ndd", None, None, None, None, "vct", "tap"]
SHARED = ["nsa", "ns1a", "ns2a", "ns3a", "nsb", "ns1b", "ns2b", "nsd"]

# riser columns from the master edge (None: a grounded column)
RISERS = ["ndd", "nda", "ndb", "out", None, "tap", None]

# Tap branch halves whose drain would otherwise see a section node inside the
# half: MP1a's drain (tc1a) along its gate (in) and MC1a's drain (tap) along
# its source (ns1a).
GUARDED = {"MP1a", "MC1a"}
LOCAL = {"tc1a"} | set(SHARED)

PORTS = {
    "m": {"in": "mi", "out": "mo", "tap": "tapm", "v2n": "v2m",
          "vcn": "vcnm", "vcp": "vcpm", "vct": "vctm", "lp": "lpm"},
    "s": {"in": "si", "out": "so", "tap": "sig_out", "v2n": "v2ns",
          "vcn": "vcns", "vcp": "vcps", "vct": "vcts", "lp": "lps"},
}
PORT_CHANNEL = {"in": "p", "out": "p", "tap": "p", "v2n": "p", "vcp": "p",
                "vcn": "n", "vct": "n"}

# Lengths cut from the padded end of one side's track (positive: the slave's,
# negative: the master's), found by extraction. ABBA is not mirror-symmetric,
# so equally long tracks pass over different straps and columns, and these
# bring the master and slave totals of each net together.
BALANCE = {("n", "nda"): -3000, ("n", "ndb"): 6500, ("n", "ndd"): 8000}

# Port tracks end past the last strap of their side, except these, which run
# the whole row. The tap and its cascode gate line lie beside the short tc1a
# track, and trimmed they would cover it on one side only.
FULL_PORTS = {"tap", "vcp"}
SUPPLIES = ("vdd", "vss")

# every device as master, slave, slave, master halves, on one centroid
ABBA = [("m", 0), ("s", 0), ("s", 1), ("m", 1)]

# NMOS halves mirrored so that both sides' drains face the shield column
NMOS_FLIPS = [False, True, False, True]


def grid(value):
    return int(value) // 5 * 5


def riser_places():
    """(x, net) of every riser column, from the master edge."""
    places = []
    x = RISER_X
    for number, net in enumerate(RISERS):
        if number:
            x += TAP_PITCH if "tap" in RISERS[number - 1:number + 1] else RISER_PITCH
        places.append((x, net))
    return places


# the row starts half a well gap past the last riser column
ROW_START = riser_places()[-1][0] + GAP_WELL // 2


def microns(value):
    return f"{value / 1000:g}u"


# ------------------------------------------------------------------------------
# PCell variants
# ------------------------------------------------------------------------------

class Variant:
    """A MOS PCell with its Activ, gate fingers and Metal1 strips read back."""

    def __init__(self, layout, kind, width, length, fingers):
        name = "pmosHV" if kind == "p" else "nmosHV"
        self.cell = layout.create_cell(name, "SG13_dev",
                                       {"w": width, "l": length, "ng": str(fingers)})
        activ = max(self.shapes(layout, "Activ"), key=lambda box: box.area())
        strips = self.shapes(layout, "Metal1")
        self.width = activ.width()
        self.height = activ.height()
        self.fingers = sorted((box.left, box.right) for box in self.shapes(layout, "GatPoly"))
        self.strips = sorted(box.center().x for box in strips)
        self.strip_half = strips[0].width() // 2

    def shapes(self, layout, name):
        index = layout.find_layer(*LAYERS[name])
        return [shape.box for shape in self.cell.shapes(index).each() if shape.is_box()]


def terminals(half):
    """(x, net, terminal) of every strip and of the gate contact of a half.

    In an own well the sources meet at the ntap bar and only the left one is
    strapped ("t" marks the other).
    """
    variant = half["variant"]
    _, _, _, _, drain, gate, source, well = DEVICES[half["group"]]
    result = []
    for number, x in enumerate(variant.strips):
        if number % 2:
            result.append((x, drain, "d"))
        elif number and well == source:
            result.append((x, source, "t"))
        else:
            result.append((x, source, "s"))
    left, right = variant.fingers[0]
    if half["group"] in GUARDED and half["kind"] == "p":
        result.append((left + GATE_INSET, gate, "g"))
    else:
        result.append((grid((left + right) // 2), gate, "g"))
    if half.get("flip"):
        result = [(variant.width - x, net, terminal) for x, net, terminal in result]
    return [(half["x"] + x, net, terminal) for x, net, terminal in result]


def straps_of(half):
    return [(x, net) for x, net, terminal in terminals(half)
            if net not in SUPPLIES and terminal != "t"]


def right_of(half):
    return half["x"] + half["variant"].width


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def well_of(group, side, index):
    if DEVICES[group][7] == "vdd":
        return "vdd"
    return (group, side, index)


def place_pmos(variants):
    halves = []
    x = ROW_START
    previous = None
    for group in PMOS_ROW:
        for side, index in ABBA:
            well = well_of(group, side, index)
            if previous is not None:
                x += GAP_WELL if well == previous else GAP_WELLS
            halves.append({"kind": "p", "group": group, "side": side, "x": x,
                           "well": well, "variant": variants[group]})
            x += variants[group].width
            previous = well
    return halves


def place_nmos(variants, right_edge):
    widths = [4 * variants[group].width + 3 * GAP_NMOS for group in NMOS_ROW]
    left = ROW_START + NMOS_INSET
    spread = (right_edge - NMOS_INSET - left - sum(widths)) / (len(widths) - 1)

    halves = []
    start = left
    for group, width in zip(NMOS_ROW, widths):
        variant = variants[group]
        x = grid(start)
        for number, (side, _) in enumerate(ABBA):
            halves.append({"kind": "n", "group": group, "side": side, "variant": variant,
                           "x": x + number * (variant.width + GAP_NMOS),
                           "flip": NMOS_FLIPS[number]})
        start += width + spread
    return halves


def shared_levels(nmos):
    """Packs the stack nodes, which span one branch each, onto common levels."""
    spans = {}
    for half in nmos:
        for x, net in straps_of(half):
            if net in SHARED:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
    levels = {}
    occupied = []
    for net in sorted(spans, key=lambda name: spans[name][0]):
        low, high = spans[net]
        for number, taken in enumerate(occupied):
            if all(high + SHARED_GAP < start or low - SHARED_GAP > end
                   for start, end in taken):
                taken.append((low, high))
                break
        else:
            number = len(occupied)
            occupied.append([(low, high)])
        levels[net] = number
    return levels, len(occupied)


def gaps_of(halves):
    """Centres of the gaps between neighbouring halves."""
    return [(grid((right_of(left) + right["x"]) // 2), left, right)
            for left, right in zip(halves, halves[1:])]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Row:
    """Maps depths from the outward Activ edge of a half to cell y."""

    def __init__(self, edge, sign):
        self.edge = edge
        self.sign = sign

    def y(self, depth):
        return self.edge + self.sign * depth


class SectionRows:

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("section_rows")
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pins = {}

    def box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % 5:
                raise ValueError(f"{layer} off the 5 nm grid at {value}")
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def vertical(self, x, y1, y2, width=STRAP):
        """Metal2 between two via centres, with endcaps."""
        low, high = min(y1, y2), max(y1, y2)
        self.box("Metal2", x - width // 2, low - VIA // 2 - ENDCAP,
                 x + width // 2, high + VIA // 2 + ENDCAP)

    def place(self, child, x, y, flip_width=0):
        """flip_width mirrors the cell in x."""
        if flip_width:
            trans = pya.Trans(pya.Trans.M90, x + flip_width, y)
        else:
            trans = pya.Trans(pya.Trans.R0, x, y)
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))

    def tap(self, name, x, y, width):
        cell = self.layout.create_cell(name, "SG13_dev",
                                       {"w": microns(width), "l": microns(TAP_LENGTH)})
        self.place(cell, x, y)

    # --------------------------------------------------------------------------
    # Plan
    # --------------------------------------------------------------------------

    def plan(self):
        variants = {}
        cache = {}
        for group, spec in DEVICES.items():
            if spec[:4] not in cache:
                cache[spec[:4]] = Variant(self.layout, *spec[:4])
            variants[group] = cache[spec[:4]]

        self.pmos = place_pmos(variants)
        self.row_end = right_of(self.pmos[-1])
        self.nmos = place_nmos(variants, self.row_end)
        self.width = (self.row_end + ROW_START + 9) // 10 * 10
        self.shared, shared_count = shared_levels(self.nmos)
        self.levels = {
            "p": {net: number for number, net in enumerate(PMOS_TRACKS) if net},
            "n": {net: 1 + shared_count + number for number, net in enumerate(NMOS_TRACKS) if net},
        }
        self.levels["n"]["shield"] = 0
        self.levels["n"].update({net: 1 + level for net, level in self.shared.items()})
        offsets = {self.levels["n"][net] - self.levels["p"][net] for net in RISERS if net}
        if len(offsets) != 1:
            raise ValueError("riser nets need one level offset between the channels")
        offset = offsets.pop()

        # equal riser lengths: the PMOS block is taller by two offsets of levels
        heights = {kind: max(variants[group].height for group in row)
                   for kind, row in (("p", PMOS_ROW), ("n", NMOS_ROW))}
        blocks = {kind: height + 2 * (TAP_GAP + TAP_LENGTH)
                  for kind, height in heights.items()}
        excess = blocks["p"] - blocks["n"] - 2 * offset * PITCH
        self.edges = {"p": CHANNEL_EDGE + grid(max(0, -excess) // 2),
                      "n": CHANNEL_EDGE + grid(max(0, excess) // 2)}
        counts = {"p": len(PMOS_TRACKS), "n": 1 + shared_count + len(NMOS_TRACKS)}

        self.bottom = {}
        self.top = {}
        self.middle = {}
        self.bottom["n"] = RAIL + RAIL_EDGE + (counts["n"] - 1) * PITCH + self.edges["n"]
        self.top["n"] = self.bottom["n"] + blocks["n"]
        self.vss_shield = self.top["n"] + self.edges["n"] + counts["n"] * PITCH
        self.vdd_shield = self.vss_shield + SHIELD_PITCH
        self.bottom["p"] = self.vdd_shield + counts["p"] * PITCH + self.edges["p"]
        self.top["p"] = self.bottom["p"] + blocks["p"]
        self.height = self.top["p"] + self.edges["p"] + (counts["p"] - 1) * PITCH + RAIL_EDGE + RAIL
        for kind in ("p", "n"):
            self.middle[kind] = self.bottom[kind] + blocks[kind] // 2
        self.heights = heights

        for half in self.pmos + self.nmos:
            height = half["variant"].height
            half["y"] = self.middle[half["kind"]] - height // 2
            if half["side"] == "m":
                half["row"] = Row(half["y"] + height, -1)
            else:
                half["row"] = Row(half["y"], 1)

        self.track_ends = {}
        for half in self.pmos + self.nmos:
            for x, net in straps_of(half):
                key = (half["kind"], net, half["side"])
                low, high = self.track_ends.get(key, (x, x))
                self.track_ends[key] = (min(low, x), max(high, x))

    def track_y(self, kind, net, side):
        level = self.levels[kind][net]
        if side == "m":
            return self.top[kind] + self.edges[kind] + level * PITCH
        return self.bottom[kind] - self.edges[kind] - level * PITCH

    def tap_rows(self, kind):
        """Activ bottom of the tap row above and below a device row."""
        return self.top[kind] - TAP_LENGTH, self.bottom[kind]

    # --------------------------------------------------------------------------
    # Devices and straps
    # --------------------------------------------------------------------------

    def devices(self):
        for half in self.pmos + self.nmos:
            variant = half["variant"]
            row = half["row"]
            flip = variant.width if half.get("flip") else 0
            self.place(variant.cell, half["x"], half["y"], flip)
            left, right = variant.fingers[0][0], variant.fingers[-1][1]
            if flip:
                left, right = variant.width - right, variant.width - left
            self.box("GatPoly", half["x"] + left, row.y(POLY_BAR[0]),
                     half["x"] + right, row.y(POLY_BAR[1]))
            for x, net, terminal in terminals(half):
                if net not in SUPPLIES and terminal != "t":
                    self.strap(half, x, net, terminal)
            if half["group"] in GUARDED:
                self.guards(half)

    def strap(self, half, x, net, terminal):
        row = half["row"]
        if terminal == "g":
            self.box("Cont", x - CONT // 2, row.y(GATE_CONT[0]),
                     x + CONT // 2, row.y(GATE_CONT[1]))
            self.box("Metal1", x - PAD // 2, row.y(GATE_METAL1[0]),
                     x + PAD // 2, row.y(GATE_METAL1[1]))
            via = (GATE_VIA[0] + GATE_VIA[1]) // 2
        else:
            pad = NARROW_PAD if half["group"] in GUARDED else PAD
            self.box("Metal1", x - pad // 2, row.y(STRIP_METAL1[0]),
                     x + pad // 2, row.y(STRIP_METAL1[1]))
            via = (STRIP_VIA[0] + STRIP_VIA[1]) // 2
        self.square("Via1", x, row.y(via), VIA)
        y = self.track_y(half["kind"], net, half["side"])
        self.vertical(x, row.y(via), y)
        self.square("Via2", x, y, VIA)
        if terminal == "g" and half["group"] in GUARDED and half["kind"] == "n":
            self.vertical(x, row.y(GATE_REACH), row.y(via))

    def guards(self, half):
        """Grounded Metal1 over the gates beside the drain strip, and in PMOS a
        grounded Metal2 strap between the gate and drain straps.

        The Metal1 guards reach the inner tap bar. The PMOS strap is tied to
        the first shield track and runs out to the gate net's track.
        """
        row = half["row"]
        kind = half["kind"]
        top_tap, bottom_tap = self.tap_rows(kind)
        if half["side"] == "m":
            inner = bottom_tap + TAP_LENGTH - TAP_METAL - OVERLAP
        else:
            inner = top_tap + TAP_METAL + OVERLAP
        places = {terminal: x for x, net, terminal in terminals(half)}
        drain, gate = places["d"], places["g"]
        if kind == "n":
            middle = (places["s"] + drain) // 2
            lines = [grid(middle - GUARD // 2)]
        else:
            offset = half["variant"].strip_half + GUARD_GAP
            lines = [drain - offset - GUARD, drain + offset]
        for left in lines:
            self.box("Metal1", left, inner, left + GUARD, row.y(0))
        if kind == "n":
            return

        x = grid((gate + drain) // 2)
        gate_track = self.track_y(kind, DEVICES[half["group"]][5], half["side"])
        self.vertical(x, row.y(DRAIN_GUARD), gate_track)
        self.square("Via2", x, self.track_y(kind, "shield", half["side"]), VIA)

    def supply_strips(self, half, nets, bar_edges):
        """Metal1 from the outward Activ edge of a half to its tap bar."""
        variant = half["variant"]
        top_bar, bottom_bar = bar_edges
        for x, net, terminal in terminals(half):
            if terminal == "g" or net not in nets:
                continue
            if half["side"] == "m":
                y1, y2 = half["y"] + variant.height - OVERLAP, top_bar + OVERLAP
            else:
                y1, y2 = half["y"] + OVERLAP, bottom_bar - OVERLAP
            self.box("Metal1", x - variant.strip_half, y1, x + variant.strip_half, y2)

    # --------------------------------------------------------------------------
    # PMOS wells and ntaps
    # --------------------------------------------------------------------------

    def pmos_wells(self):
        top_tap, bottom_tap = self.tap_rows("p")
        bars = {"m": (top_tap + TAP_METAL, top_tap + TAP_LENGTH - TAP_METAL),
                "s": (bottom_tap + TAP_METAL, bottom_tap + TAP_LENGTH - TAP_METAL)}
        bar_edges = (bars["m"][0], bars["s"][1])
        device_low = self.middle["p"] - self.heights["p"] // 2
        device_high = self.middle["p"] + self.heights["p"] // 2

        # sources out to the tap bars
        for half in self.pmos:
            nets = ("vdd",) if half["well"] == "vdd" else ("vdd", DEVICES[half["group"]][6])
            self.supply_strips(half, nets, bar_edges)

        # one NWell per run of halves on one well net
        runs = []
        for half in self.pmos:
            if runs and runs[-1]["well"] == half["well"]:
                runs[-1]["right"] = right_of(half)
                runs[-1]["halves"].append(half)
            else:
                runs.append({"well": half["well"], "left": half["x"], "right": right_of(half),
                             "halves": [half]})

        for run in runs:
            self.box("pSD", run["left"] - PSD_OVER_X, device_low - PSD_OVER_Y,
                     run["right"] + PSD_OVER_X, device_high + PSD_OVER_Y)
            if run["well"] == "vdd":
                self.box("NWell", run["left"] - WELL_OVER, bottom_tap - WELL_TAP,
                         run["right"] + WELL_OVER, top_tap + TAP_LENGTH + WELL_TAP)
                left = run["left"] + TAP_INSET
                right = run["right"] - TAP_INSET
                for y in (top_tap, bottom_tap):
                    self.tap("ntap1", left, y, right - left)
                for low, high in bars.values():
                    self.box("Metal1", run["left"] + TAP_BAR, low, run["right"] - TAP_BAR, high)
                continue

            # own wells: the tap on the wired side only, narrow so that its
            # nBuLay keeps off the neighbouring wells (NBL.c, NBL.d)
            side = run["halves"][0]["side"]
            if side == "m":
                low, high = device_low - WELL_OVER, top_tap + TAP_LENGTH + WELL_TAP
                y = top_tap
            else:
                low, high = bottom_tap - WELL_TAP, device_high + WELL_OVER
                y = bottom_tap
            self.box("NWell", run["left"] - WELL_OVER, low, run["right"] + WELL_OVER, high)
            for half in run["halves"]:
                left = half["x"]
                right = right_of(half)
                self.tap("ntap1", grid((left + right - NTAP_WIDTH) // 2), y, NTAP_WIDTH)
                self.box("Metal1", left + TAP_BAR, bars[side][0], right - TAP_BAR, bars[side][1])

        self.box("ThickGateOx", self.pmos[0]["x"] - WELL_OVER, bottom_tap - WELL_TAP,
                 self.row_end + WELL_OVER, top_tap + TAP_LENGTH + WELL_TAP)

    # --------------------------------------------------------------------------
    # NMOS substrate ties
    # --------------------------------------------------------------------------

    def nmos_ties(self):
        top_tap, bottom_tap = self.tap_rows("n")
        bar_edges = (top_tap + TAP_METAL, bottom_tap + TAP_LENGTH - TAP_METAL)
        for half in self.nmos:
            self.supply_strips(half, ("vss",), bar_edges)

        left = self.nmos[0]["x"] - GAP_NMOS
        right = right_of(self.nmos[-1]) + GAP_NMOS
        for y in (top_tap, bottom_tap):
            self.tap("ptap1", left, y, right - left)
        self.box("ThickGateOx", left - OXIDE_OVER, bottom_tap - OXIDE_OVER,
                 right + OXIDE_OVER, top_tap + TAP_LENGTH + OXIDE_OVER)

    # --------------------------------------------------------------------------
    # Shield columns
    # --------------------------------------------------------------------------

    def columns(self):
        """Grounded Metal2 in every gap between two halves.

        Every half then has a column on both sides, whichever side its
        neighbours belong to, and the facing strips of two halves never see
        each other.
        """
        for kind, halves in (("p", self.pmos), ("n", self.nmos)):
            top_tap, bottom_tap = self.tap_rows(kind)
            taps = (top_tap + TAP_LENGTH // 2, bottom_tap + TAP_LENGTH // 2)
            gaps = gaps_of(halves)
            if kind == "n":
                gaps += [(halves[0]["x"] - GAP_NMOS // 2, None, None),
                         (right_of(halves[-1]) + GAP_NMOS // 2, None, None)]
            for x, left, right in gaps:
                self.column(kind, x)
                one_well = kind == "p" and left["well"] == right["well"] == "vdd"
                if not one_well:
                    self.box("Metal1", x - COLUMN // 2, bottom_tap + TAP_METAL,
                             x + COLUMN // 2, top_tap + TAP_LENGTH - TAP_METAL)
                for y in taps:
                    if kind == "p" and not one_well:
                        self.square("Metal1", x, y, PAD)
                    self.square("Via1", x, y, VIA)

        # Among the risers at both cell ends, so that a master riser (past the
        # PMOS row) and a slave riser (past the NMOS row) each run along a
        # column for their whole length, and the tap riser has one on each side.
        for x, net in riser_places():
            if net is None:
                for kind in ("p", "n"):
                    self.column(kind, x)
                    self.column(kind, self.width - x)

    def column(self, kind, x):
        """Metal2 from the middle shield to the rail, across both channels of a row."""
        shield, rail = ((self.vdd_shield, self.height - RAIL // 2) if kind == "p"
                        else (self.vss_shield, RAIL // 2))
        vias = [rail + offset for offset in RAIL_VIAS]
        self.vertical(x, shield, vias[-1] if kind == "p" else vias[0])
        for y in [shield] + [self.track_y(kind, "shield", side) for side in ("m", "s")] + vias:
            self.square("Via2", x, y, VIA)

    # --------------------------------------------------------------------------
    # Tracks, risers, rails and pins
    # --------------------------------------------------------------------------

    def anchor(self, net):
        """x of the master end of a riser net, the lp column for lp."""
        if net == "lp":
            return LP_X
        return dict((name, x) for x, name in riser_places())[net] - TRACK_OVER

    def extent(self, kind, net, side):
        if net in LOCAL:
            ends = [self.track_ends[(kind, net, each)] for each in ("m", "s")]
            return (min(end[0] for end in ends) - TRACK_OVER,
                    max(end[1] for end in ends) + TRACK_OVER)

        # master from its riser or its pin, slave to its riser or its pin,
        # equally long
        port = PORT_CHANNEL.get(net) == kind
        start = 0 if port else self.anchor(net)
        if port and net in FULL_PORTS:
            length = self.width - ROW_START - PORT_CLEAR
        else:
            length = max(self.track_ends[(kind, net, "m")][1] + TRACK_OVER - start,
                         self.width - start - self.track_ends[(kind, net, "s")][0] + TRACK_OVER)
        if port and length > self.width - ROW_START - PORT_CLEAR:
            raise ValueError(f"{net} track reaches the far risers")
        cut = BALANCE.get((kind, net), 0)
        if side == "m":
            left, right = start, start + length - max(0, -cut)
        else:
            left, right = self.width - start - length + max(0, cut), self.width - start
        low, high = self.track_ends[(kind, net, side)]
        if left > low - TRACK_OVER or right < high + TRACK_OVER:
            raise ValueError(f"{net} track cut into its straps")
        return left, right

    def tracks(self):
        metal3 = self.index["Metal3"]
        for kind in ("p", "n"):
            for net in self.levels[kind]:
                for side in ("m", "s"):
                    y = self.track_y(kind, net, side)
                    if net == "shield":
                        self.box("Metal3", 0, y - TRACK // 2, self.width, y + TRACK // 2)
                        continue
                    left, right = self.extent(kind, net, side)
                    self.box("Metal3", left, y - TRACK // 2, right, y + TRACK // 2)
                    port = PORTS[side].get(net)
                    if port and PORT_CHANNEL.get(net) == kind:
                        end = 0 if side == "m" else self.width - PIN_LENGTH
                        self.pins[port] = (metal3, pya.Box(end, y - TRACK // 2,
                                                           end + PIN_LENGTH, y + TRACK // 2))

        # middle shields between the slave PMOS and master NMOS channels
        for y in (self.vss_shield, self.vdd_shield):
            self.box("Metal3", 0, y - TRACK // 2, self.width, y + TRACK // 2)

    def risers(self):
        for x, net in riser_places():
            if net is None:
                continue
            for side, column in (("m", x), ("s", self.width - x)):
                ends = [self.track_y(kind, net, side) for kind in ("p", "n")]
                self.vertical(column, *ends)
                for y in ends:
                    self.square("Via2", column, y, VIA)

    def lp_pins(self):
        """Metal4 columns at the cell ends, one per side, equally long.

        Both start at the lowest lp track, the slave's NMOS one.
        """
        bottom = self.track_y("n", "lp", "s") - TRACK // 2
        for side, x in (("m", LP_X + LP_PIN // 2), ("s", self.width - LP_X - LP_PIN // 2)):
            for kind in ("p", "n"):
                y = self.track_y(kind, "lp", side)
                for offset in LP_VIAS:
                    self.square("Via3", x + offset, y, VIA)
            pin = self.box("Metal4", x - LP_PIN // 2, bottom, x + LP_PIN // 2, self.height)
            self.pins[PORTS[side]["lp"]] = (self.index["Metal4"], pin)

    def rails(self):
        metal3 = self.index["Metal3"]
        self.pins["vdd"] = (metal3, self.box("Metal3", 0, self.height - RAIL,
                                             self.width, self.height))
        self.pins["vss"] = (metal3, self.box("Metal3", 0, 0, self.width, RAIL))


def draw_section_rows(layout):
    rows = SectionRows(layout)
    rows.plan()
    rows.devices()
    rows.pmos_wells()
    rows.nmos_ties()
    rows.columns()
    rows.tracks()
    rows.risers()
    rows.lp_pins()
    rows.rails()
    return rows.cell, rows.pins
