# ------------------------------------------------------------------------------------------------------------
# picture.py   Picture of the routed logic block
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")
RESULT = os.path.join("orfs", "results", "ihp-sg13g2", "cuydel_logic", "base", "6_final.gds")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py FLOW_RUN_FOLDER PNG")
    folder, path = sys.argv[1:]
    gds = os.path.join(folder, RESULT)
    if not os.path.exists(gds):
        sys.exit(f"picture: {gds} is missing")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    for key, value in (("text-visible", "false"), ("cell-box-visible", "false"), ("grid-visible", "false"),
                       ("background-color", "#ffffff")):
        view.set_config(key, value)
    view.max_hier()

    # the caption names the generator, because the picture is committed and the GDS is not
    frame = view.cellview(0).layout().top_cell().dbbox()
    caption = lay.Annotation()
    caption.p1 = caption.p2 = db.DPoint(frame.left, frame.bottom - 10.0)
    caption.fmt = "cuydel_logic, routed by flow/run_flow.py (make flow), drawn by flow/picture.py"
    caption.style = lay.Annotation.StyleLine
    view.insert_annotation(caption)
    view.zoom_box(frame.enlarged(10.0, 20.0))
    view.save_image(path, 640, 640)


main()
