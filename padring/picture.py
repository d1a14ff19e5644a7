import argparse
import sys
from pathlib import Path

from talshift.kit import kit_file

from .ring import DIE

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# the pads of held_out, shift_out, slow_out and VDD, with their slices and the lower rows of the core, um
ANALOG_SIDE = (560.0, 270.0, 900.0, 400.0)


class PictureError(Exception):
    pass


def draw(gds, out, box, width, height):
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise PictureError(f"{gds} does not exist")
    properties = kit_file(LAYER_PROPERTIES, PictureError)
    if not properties.is_file():
        raise PictureError(f"{properties} does not exist")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} does not read as GDS: {error}") from None
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_box(db.DBox(*box))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 0, 0, db.DBox(*box), False)
    if not Path(out).is_file() or Path(out).stat().st_size == 0:
        raise PictureError(f"{out} was not written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padring.picture")
    parser.add_argument("--gds", required=True, help="the merged GDS of the flow")
    parser.add_argument("--chip", help="PNG of the whole die")
    parser.add_argument("--analog-side", help="PNG of the analog side, pads over their slices")
    args = parser.parse_args(argv)
    if not args.chip and not args.analog_side:
        parser.error("give --chip, --analog-side or both")

    try:
        if args.chip:
            draw(args.gds, args.chip, (0.0, 0.0, DIE, DIE), 1600, 1600)
            print(f"wrote {args.chip}")
        if args.analog_side:
            left, bottom, right, top = ANALOG_SIDE
            width = 2400
            draw(args.gds, args.analog_side, ANALOG_SIDE, width, round(width * (top - bottom) / (right - left)))
            print(f"wrote {args.analog_side}")
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
