"""Draw a small PNG of the core layout for the documentation, with each device group labelled."""
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 560
HEIGHT = 600
LABEL_LAYER = (255, 0)

# group names at their centres in um; the capacitors lie over the rows below them
GROUPS = [
    ("M5 sinks", 30.0, 7.8),
    ("M4 tails", 30.0, 21.0),
    ("M2 boosters", 14.0, 32.0),
    ("M8", 38.0, 32.0),
    ("RG", 30.6, 36.5),
    ("R1 R2 / R3 RS", 30.0, 50.0),
    ("M3 pair", 70.0, 7.5),
    ("M1", 70.0, 19.0),
    ("RB", 68.0, 26.0),
    ("CCA1", 15.0, 56.0),
    ("CCB1", 46.6, 56.0),
    ("CCB2", 15.0, 26.0),
    ("CCA2", 46.6, 26.0),
    ("CS1", 70.3, 3.5),
    ("CS2", 70.3, 54.0),
    ("CD", 70.3, 35.0),
    ("CLA  CLB", 68.2, 84.5),
]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    labels = layout.layer(*LABEL_LAYER)

    # only the group names are drawn, so the generators' own texts are dropped from the copy in memory
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)
    for name, x, y in GROUPS:
        top.shapes(labels).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.max_hier()
    node = lay.LayerPropertiesNode()
    node.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@1"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.2")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
