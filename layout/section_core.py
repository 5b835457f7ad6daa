# ------------------------------------------------------------------------------
# section_core.py   drawn master and slave sections with their banks
# ------------------------------------------------------------------------------
# The device rows sit at the bottom and the band banks above them, both
# mirror-symmetric about one vertical centre line, so the glue between them
# keeps the master's and the slave's wires mirror images.

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bank import draw_bank_pair
from rows import draw_section_rows

DBU      = 0.001
GAP      = 6.0                        # um between rows and banks, for the glue
LP_WIDTH = 1.0                        # um, lp jogs on Metal4
VDD_BARS = 2.0                        # um, Metal3 bars joining the vdd straps
VDD_STEP = 20.0                       # um between those bars
PORTS    = ("vdd", "vss", "mi", "mo", "tapm", "si", "so", "sig_out",
            "v2m", "vcnm", "vcpm", "vctm", "v2ns", "vcns", "vcps", "vcts",
            "band1", "band0")


def um(value):
    return int(round(value / DBU / 5)) * 5


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
def draw_section_core(layout):
    top = layout.create_cell("section_core")
    rows, row_pins = draw_section_rows(layout)
    bank, bank_pins = draw_bank_pair(layout)

    # The banks are drawn with the master's lp pin right of their centre line
    # and the rows with it left of theirs, so the banks are placed mirrored and
    # the two lp jogs never cross.
    rows_box, bank_box = rows.bbox(), bank.bbox()
    centre = rows_box.center().x
    flip = pya.Trans(pya.Trans.M90, centre + bank_box.center().x, rows_box.top + um(GAP) - bank_box.bottom)
    top.insert(pya.CellInstArray(rows.cell_index(), pya.Trans(0, 0)))
    top.insert(pya.CellInstArray(bank.cell_index(), flip))
    bank_pins = {name: (layer, flip * box) for name, (layer, box) in bank_pins.items()}

    # lp jogs
    metal4 = layout.layer(50, 0)
    half = um(LP_WIDTH / 2)
    for name in ("lpm", "lps"):
        _, low = row_pins[name]
        _, high = bank_pins[name]
        level = (low.top + high.bottom) // 2 // 5 * 5
        top.shapes(metal4).insert(pya.Box(low.left, low.top, low.right, level + half))
        top.shapes(metal4).insert(pya.Box(min(low.left, high.left), level - half, max(low.right, high.right), level + half))
        top.shapes(metal4).insert(pya.Box(high.left, level - half, high.right, high.bottom))

    # vdd straps
    layer, low = row_pins["vdd"]
    _, high = bank_pins["vdd"]
    left, right = max(low.left, high.left), min(low.right, high.right)
    position = left
    while position + um(VDD_BARS) <= right:
        top.shapes(layer).insert(pya.Box(position, low.bottom, position + um(VDD_BARS), high.top))
        position += um(VDD_STEP)

    # port labels
    pins = {**row_pins, **{name: bank_pins[name] for name in ("band1", "band0")}}
    for name in PORTS:
        layer, box = pins[name]
        info = layout.get_info(layer)
        top.shapes(layer).insert(box)
        text = layout.layer(info.layer, 25)
        top.shapes(text).insert(pya.Text(name, pya.Trans(box.center().x, box.center().y)))
    return top


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def save_picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(Path(pya.Technology.technology_by_name("sg13g2").base_path())
                              / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


def main():
    layout = pya.Layout()
    layout.dbu = DBU
    draw_section_core(layout)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(gds)
    if "png" in globals():
        save_picture(gds, png)


main()
