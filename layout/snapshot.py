# ------------------------------------------------------------------------------
# snapshot.py    Pictures of the drawn cells for the documents
# ------------------------------------------------------------------------------

# Generated files: doc/wt_core_layout.png and doc/wt_bank_layout.png, from
# build/gds/wt_core.gds and build/gds/wt_bank.gds, which must be built first.

import os

import pya

CELLS = ["wt_core", "wt_bank"]
PIXELS = 900

# drawn layers, bottom up. Cuts, implants and wells are left out, so the
# picture shows the floor plan and stays small.
SHOWN = [
    ("Activ",     1,   "#00a000"),
    ("GatPoly",   5,   "#c00000"),
    ("PolyRes",   128, "#c00000"),
    ("Metal1",    8,   "#3050ff"),
    ("Metal2",    10,  "#c0c0c0"),
    ("Metal3",    30,  "#ff80ff"),
    ("Metal4",    50,  "#ffd000"),
    ("Metal5",    67,  "#30d0d0"),
    ("MIM",       36,  "#ff8000"),
    ("TopMetal1", 126, "#ff4040"),
]


def picture(cell):
    view = pya.LayoutView()
    view.load_layout(os.path.join("build", "gds", f"{cell}.gds"), False)
    view.clear_layers()
    for name, number, colour in SHOWN:
        layer = pya.LayerPropertiesNode()
        layer.name = name
        layer.source = f"{number}/0"
        layer.fill_color = int(colour[1:], 16)
        layer.frame_color = int(colour[1:], 16)
        layer.dither_pattern = 5
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = max(1, round(PIXELS * bbox.height() / bbox.width()))
    view.save_image(os.path.join("doc", f"{cell}_layout.png"), PIXELS, height)


for name in CELLS:
    picture(name)
