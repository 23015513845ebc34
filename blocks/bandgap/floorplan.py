"""Draws the bandgap's floorplan picture from its GDS: the kit's layers, and an outline and the
name of every primitive that the block places."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from porcell import tech

OUTLINE = (236, 0)          # outlines and names, a layer that the kit does not use
SHOWN = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM", "PolyRes")
WIDTH, HEIGHT = 900, 800


def outlined(path) -> db.Layout:
    """The layout with each placed primitive outlined and named on OUTLINE."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    index = layout.layer(*OUTLINE)
    for instance in top.each_inst():
        box = instance.dbbox()
        top.shapes(index).insert(db.DPath([db.DPoint(box.left, box.bottom), db.DPoint(box.right, box.bottom),
                                           db.DPoint(box.right, box.top), db.DPoint(box.left, box.top),
                                           db.DPoint(box.left, box.bottom)], 0.8))
        top.shapes(index).insert(db.DText(instance.cell.name, box.left + 2.0, box.top - 8.0))
    return layout


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "6")
    view.set_config("text-lazy-rendering", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(outlined(gds))
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    view.load_layer_props(str(tech.layer_properties_file()))
    shown = {tech.layer(name) for name in SHOWN}
    for node in view.each_layer():
        source = (node.source_layer, node.source_datatype)
        node.visible = source in shown
    outline = lay.LayerProperties()
    outline.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
    outline.frame_color = 0x000000
    outline.fill_color = 0x000000
    outline.dither_pattern = 1
    outline.width = 2
    view.insert_layer(view.end_layers(), outline)
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    return png


if __name__ == "__main__":
    print(draw(*sys.argv[1:3]))
