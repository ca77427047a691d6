# ==============================================================================
# images.py  PNG views of the drawn cells, run by klayout -zz
# ==============================================================================
import os
import pathlib

import pya

ROOT = pathlib.Path(os.environ.get("PROJECT_ROOT", ".")).resolve()
PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = {"chop_in": (600, 800), "cap_array": (800, 700), "ota_pair": (800, 450)}

for name, (width, height) in SIZE.items():
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        raise SystemExit(f"images.py: {gds} is missing, run make layout first")
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / f"layout_{name}.png"), width, height)
    print(f"images.py: wrote doc/layout_{name}.png")
