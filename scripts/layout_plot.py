#!/usr/bin/env python3
"""Writes doc/rfcore_layout.png, a picture of the drawn core, and
doc/floorplan.png, the four drawn blocks as the floorplan places them, from
the GDS files in build/layout. It also prints the floorplan's wires between
blocks with their estimated capacitance, the table that spice/gibmix_core.spice
and the README take their figures from.

The PNGs are generated: rerun `make plot` after a layout changes, and commit them.
"""
import sys

import klayout.db as db
import klayout.lay as lay

LAYOUT = "build/layout"
CORE_PNG = "doc/rfcore_layout.png"
FLOOR_GDS = "build/layout/floorplan.gds"
FLOOR_PNG = "doc/floorplan.png"

# routing channel between neighbouring blocks, um
GAP = 10.0

# nominal area and fringe capacitance of each routing layer over the
# substrate (aF/um2 and aF/um of edge), from the extraction section of
# Magic's sky130A tech file
LAYERS = {
    "metal2": (17.5, 37.76),
    "metal3": (12.37, 40.99),
    "metal4": (8.42, 36.68),
}

# inter-block wires: net, from block and port, to block and port, layer, width
WIRES = [
    ("loqp", "lo_buffer", "LOQP", "rfcore", "LOQP", "metal3", 1.0),
    ("loqn", "lo_buffer", "LOQN", "rfcore", "LOQN", "metal3", 1.0),
    ("outp", "rfcore", "OUTP", "follower", "INP", "metal4", 1.0),
    ("outn", "rfcore", "OUTN", "follower", "INN", "metal4", 1.0),
    ("vb_cg", "bias", "VB_CG", "rfcore", "VB_CG", "metal2", 0.5),
    ("vb_cs", "bias", "VB_CS", "rfcore", "VB_CS", "metal2", 0.5),
    ("vb_rf", "bias", "VB_RF", "rfcore", "VB_RF", "metal2", 0.5),
    ("vb_loin", "bias", "VB_LOIN", "lo_buffer", "VB_LOIN", "metal2", 0.5),
    ("vb_lo", "bias", "VB_LO", "lo_buffer", "VB_LO", "metal2", 0.5),
    ("vb_quad", "bias", "VB_QUAD", "lo_buffer", "VB_QUAD", "metal2", 0.5),
    ("vb_sf", "bias", "VB_SF", "follower", "VB_SF", "metal2", 0.5),
]


def read(name):
    layout = db.Layout()
    layout.read(f"{LAYOUT}/{name}.gds")
    top = layout.cell(name)
    if top is None:
        raise SystemExit(f"{LAYOUT}/{name}.gds has no cell {name}")
    ports = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.trans.disp
                ports[shape.text_string] = (position.x, position.y)
    return layout, top, ports


def middle(ports, names):
    xs = [ports[name][0] for name in names]
    ys = [ports[name][1] for name in names]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def floorplan(blocks):
    """Offsets of each block from its own origin, rfcore staying where it is."""
    core = blocks["rfcore"][1].dbbox()
    core_ports = blocks["rfcore"][2]
    offsets = {"rfcore": (0.0, 0.0)}

    # LO buffer above the LO entry, LOQP and LOQN centred on rfcore's
    box = blocks["lo_buffer"][1].dbbox()
    ports = blocks["lo_buffer"][2]
    x = middle(core_ports, ["LOQP", "LOQN"])[0] - middle(ports, ["LOQP", "LOQN"])[0]
    offsets["lo_buffer"] = (x, core.top + GAP - box.bottom)

    # followers right of the core, inputs level with OUTP and OUTN
    box = blocks["follower"][1].dbbox()
    ports = blocks["follower"][2]
    y = middle(core_ports, ["OUTP", "OUTN"])[1] - middle(ports, ["INP", "INN"])[1]
    offsets["follower"] = (core.right + GAP - box.left, y)

    # bias tree under the balun's bias inputs
    box = blocks["bias"][1].dbbox()
    ports = blocks["bias"][2]
    names = ["VB_CG", "VB_CS", "VB_RF"]
    x = middle(core_ports, names)[0] - middle(ports, names)[0]
    offsets["bias"] = (x, core.bottom - GAP - box.top)
    return offsets


def wires(blocks, offsets):
    rows = []
    for net, first, first_port, second, second_port, layer, width in WIRES:
        x1, y1 = blocks[first][2][first_port]
        x2, y2 = blocks[second][2][second_port]
        x1 += offsets[first][0]
        y1 += offsets[first][1]
        x2 += offsets[second][0]
        y2 += offsets[second][1]
        length = abs(x2 - x1) + abs(y2 - y1)
        area, fringe = LAYERS[layer]
        per_um = (area * width + 2 * fringe) / 1000.0
        rows.append((net, first, second, length, layer, width, per_um, length * per_um))
    return rows


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, 900, 900)
    print(f"wrote {png} from {gds}")


def main():
    picture(f"{LAYOUT}/rfcore.gds", CORE_PNG)

    blocks = {name: read(name) for name in ["rfcore", "lo_buffer", "bias", "follower"]}
    offsets = floorplan(blocks)

    plan = db.Layout()
    plan.dbu = blocks["rfcore"][0].dbu
    top = plan.create_cell("floorplan")
    for name, (layout, cell, ports) in blocks.items():
        copy = plan.create_cell(name)
        copy.copy_tree(cell)
        x, y = offsets[name]
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x, y)))
    plan.write(FLOOR_GDS)
    picture(FLOOR_GDS, FLOOR_PNG)

    print()
    print("| Block | Position (um) | Size (um) |")
    print("|---|---|---|")
    for name, (layout, cell, ports) in blocks.items():
        box = cell.dbbox().moved(*offsets[name])
        print(f"| {name} | {box.left:.1f}, {box.bottom:.1f} | {box.width():.1f} x {box.height():.1f} |")
    print()
    print("| Net | From | To | Length (um) | Layer, width | fF/um | C (fF) |")
    print("|---|---|---|---|---|---|---|")
    for net, first, second, length, layer, width, per_um, cap in wires(blocks, offsets):
        print(f"| {net} | {first} | {second} | {length:.0f} | {layer}, {width:g} um | {per_um:.3f} | {cap:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
