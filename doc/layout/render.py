# usage: $PYTHON_EXE doc/layout/render.py build/layout/CELL.gds [...]
import os
import sys

import klayout.lay as lay

WIDTH = 640
HEIGHT = 480


def render(gds, properties, folder):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    name = os.path.splitext(os.path.basename(gds))[0]
    path = os.path.join(folder, name + ".png")
    view.save_image(path, WIDTH, HEIGHT)
    return path


def main(paths):
    if not paths:
        sys.exit("render: name at least one GDS")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit("render: no layer properties at " + properties)
    folder = os.path.dirname(os.path.abspath(__file__))
    for gds in paths:
        if not os.path.isfile(gds):
            sys.exit("render: no GDS at " + gds)
        print(render(gds, properties, folder))


if __name__ == "__main__":
    main(sys.argv[1:])
