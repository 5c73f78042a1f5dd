"""Generates doc/tia_core_layout.png from build/layout/tia_core.gds,
doc/turia_seq_layout.png from the flow's 6_final.gds, and doc/layout.png from
every drawn block placed side by side. Usage:
    render_layout.py GDS PNG TOP WIDTH [--no-text]
    render_layout.py --tile PNG WIDTH GDS [GDS ...]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers, bottom to top: (layer, datatype, fill colour, frame colour, dither pattern)
LAYERS = [
    (64, 18, 0xC8A0FF, 0x9060D0, 1),    # deep n-well
    (64, 20, 0xA0D0A0, 0x408040, 1),    # n-well
    (65, 20, 0x60C060, 0x208020, 0),    # diffusion
    (65, 44, 0x60C060, 0x208020, 0),    # tap
    (66, 20, 0xE04040, 0xA02020, 0),    # poly
    (67, 20, 0xB080E0, 0x7040A0, 2),    # local interconnect
    (68, 20, 0x4080FF, 0x2050C0, 2),    # metal 1
    (69, 20, 0xFF80C0, 0xC04080, 3),    # metal 2
    (70, 20, 0x40C0C0, 0x208080, 4),    # metal 3
    (89, 44, 0xFFD040, 0xC09000, 5),    # MIM
    (71, 20, 0xFFA040, 0xC06000, 4),    # metal 4
    (72, 20, 0xC0C040, 0x808000, 5),    # metal 5
]


GAP_UM = 20.0


def tile(gds_files, out_gds):
    """Place the top cell of each GDS in one row, in the order given, under a top cell drawn_blocks."""
    tiled = db.Layout()
    tiled.dbu = 0.001
    top = tiled.create_cell("drawn_blocks")
    x = 0.0
    for gds in gds_files:
        if not os.path.isfile(gds):
            raise ValueError(f"{gds} is missing; build it first")
        block = db.Layout()
        block.read(gds)
        tops = block.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
        cell = tiled.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        print(f"render_layout: {tops[0].name} {box.width():.1f} um x {box.height():.1f} um at x = {x:.1f} um")
        x += box.width() + GAP_UM
    tiled.write(out_gds)
    return out_gds


def main(argv):
    if len(argv) > 1 and argv[1] == "--tile":
        if len(argv) < 5 or not argv[3].isdigit():
            print("usage: render_layout.py --tile PNG WIDTH GDS [GDS ...]", file=sys.stderr)
            return 1
        png, width, gds_files = argv[2], argv[3], argv[4:]
        out_gds = os.path.join(os.path.dirname(gds_files[0]), "drawn_blocks.gds")
        try:
            tile(gds_files, out_gds)
        except (ValueError, RuntimeError) as error:
            print(f"render_layout: {error}", file=sys.stderr)
            return 1
        return main([argv[0], out_gds, png, "drawn_blocks", width, "--no-text"])
    options = [arg for arg in argv[1:] if arg.startswith("--")]
    args = [arg for arg in argv[1:] if not arg.startswith("--")]
    if len(args) != 4 or not args[3].isdigit() or set(options) - {"--no-text"}:
        print("usage: render_layout.py GDS PNG TOP WIDTH [--no-text]", file=sys.stderr)
        return 1
    gds, png, top_name, width = args[0], args[1], args[2], int(args[3])
    if not os.path.isfile(gds):
        print(f"render_layout: {gds} is missing; build it first", file=sys.stderr)
        return 1

    print(f"render_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if "--no-text" in options else "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None or top.name != top_name:
        print(f"render_layout: {gds} has no top cell {top_name}", file=sys.stderr)
        return 1

    # show the drawn layers only, in a fixed order
    view.clear_layers()
    for layer, datatype, fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    print(f"render_layout: {box.width():.1f} um x {box.height():.1f} um, {width} x {height} pixels")
    view.save_image(png, width, height)
    print(f"render_layout: wrote {png} ({os.path.getsize(png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
