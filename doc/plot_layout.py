"""Draws a picture of a drawn block's GDS in the kit's layer colours, titled with the name of its top cell."""

import pya

WIDTH = 800
TITLE_LAYER = pya.LayerInfo(1000, 0)


def layer_properties():
    technology = pya.Technology.technology_by_name("sg13g2")
    path = technology.eff_layer_properties_file() if technology else ""
    if not path:
        raise RuntimeError("no layer properties of technology sg13g2; KLAYOUT_PATH must hold the kit's klayout folder")
    return path


def top_cell(layout):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise RuntimeError(f"cell {tops[0].name} of {gds} is empty")
    return tops[0]


def main():
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # a vector font that scales with the text size, since the default one is a fixed bitmap
    view.set_config("text-font", "2")
    view.set_config("apply-text-trans", "true")

    index = view.load_layout(gds, "sg13g2", True)
    layout = view.cellview(index).layout()
    cell = top_cell(layout)
    view.load_layer_props(layer_properties())

    # title above the drawing, in memory only
    box = cell.dbbox()
    size = 0.05 * max(box.width(), box.height() / 2)
    title = pya.DText(cell.name, pya.DTrans(box.left, box.top + 0.5 * size))
    title.size = size
    title.halign = pya.HAlign.HAlignLeft
    title.valign = pya.VAlign.VAlignBottom
    cell.shapes(layout.layer(TITLE_LAYER)).insert(title)
    properties = pya.LayerPropertiesNode()
    properties.source = f"{TITLE_LAYER.layer}/{TITLE_LAYER.datatype}@{index + 1}"
    properties.frame_color = properties.fill_color = properties.text_color = 0x000000
    view.insert_layer(view.end_layers(), properties)

    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    frame = pya.DBox(box.left, box.bottom, max(box.right, box.left + 0.7 * len(cell.name) * size), box.top + 1.7 * size)
    frame = frame.enlarged(0.03 * frame.width(), 0.03 * frame.width())
    height = max(100, min(2 * WIDTH, round(WIDTH * frame.height() / frame.width())))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, frame, False)


main()
