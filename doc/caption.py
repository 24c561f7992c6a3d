"""Add a caption strip under a PNG: the command and the commit that made it.

    python3 doc/caption.py IN.png OUT.png --command "make layout-plot" [--width 560]
"""

import argparse
import os
import sys

from PIL import Image, ImageDraw, ImageFont

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
from provenance import made_by  # noqa: E402

STRIP = 18  # px of white under the picture for one line of text


def captioned(image, text, width=None):
    """The picture, shrunk to width if given, with one line of text in a strip under it."""
    image = image.convert("RGB")
    if width and image.width > width:
        image.thumbnail((width, width * image.height // image.width + 1))
    out = Image.new("RGB", (image.width, image.height + STRIP), "white")
    out.paste(image, (0, 0))
    ImageDraw.Draw(out).text((4, image.height + 3), text, fill="black",
                             font=ImageFont.load_default())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--command", required=True, help="the command that made the picture")
    parser.add_argument("--width", type=int, help="shrink to this width (px)")
    args = parser.parse_args(argv)
    text = made_by(args.command)  # before the target changes the checkout
    try:
        image = Image.open(args.source)
    except OSError as error:
        print(f"caption: {error}", file=sys.stderr)
        return 1
    captioned(image, text, args.width).quantize(64).save(args.target, optimize=True)
    print(f"caption: wrote {args.target} ({text})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
