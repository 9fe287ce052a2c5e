# Pictures of the drawn arrays
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    folder, output = sys.argv[1], sys.argv[2]
    os.makedirs(output, exist_ok=True)
    for name in ("precursor", "postcursor"):
        path = os.path.join(output, f"layout_{name}.png")
        print(f"writing {path}")
        view = lay.LayoutView()
        view.load_layout(os.path.join(folder, name + ".gds"), True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_fit()
        view.save_image(path, 900, 700)


if __name__ == "__main__":
    main()
