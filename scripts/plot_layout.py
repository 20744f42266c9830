"""Generates doc/core_layout.png, a plot of the drawn core.

Run it with the Python that has the klayout module ($PYTHON_EXE).
"""

import sys
from pathlib import Path

import klayout.lay as lay

# Layer, datatype, name, colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    (31, 0, "NWell", 0xC8A000, 1),
    (14, 0, "pSD", 0xE07000, 1),
    (1, 0, "Activ", 0x98DF8A, 0),
    (5, 0, "GatPoly", 0xD62728, 5),
    (8, 0, "Metal1", 0x1F77B4, 2),
    (10, 0, "Metal2", 0x9467BD, 3),
    (30, 0, "Metal3", 0x17BECF, 4),
    (50, 0, "Metal4", 0x8C564B, 1),
    (67, 0, "Metal5", 0x7F7F7F, 1),
    (36, 0, "MIM", 0xE377C2, 1),
    (126, 0, "TopMetal1", 0x000000, 1),
]


def main(argv):
    source = argv[1] if len(argv) > 1 else "build/gds/core.gds"
    target = Path(argv[2] if len(argv) > 2 else "doc/core_layout.png")
    print(f"plot: reading {source}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()

    # Add the layers in drawing order
    for layer, datatype, name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), 900, 860)
    print(f"plot: wrote {target} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
