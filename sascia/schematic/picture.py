"""Turns xschem's SVG print of a schematic into a PNG with ImageMagick.

ImageMagick's own SVG renderer drops most of xschem's print when the layers come as CSS classes, so the classes
are written into each element's style first, and the texts get a font this machine has.
"""

import argparse
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

SVG = "{http://www.w3.org/2000/svg}"
FONT = "DejaVu Sans"

# lines thick enough to survive the scaling down
STROKE = 1.6


def inline_styles(text):
    root = ElementTree.fromstring(text)
    styles = {}
    for style in root.findall(SVG + "style"):
        for name, body in re.findall(r"\.(\w+)\s*\{(.*?)\}", style.text or "", re.S):
            styles[name] = re.sub(r"stroke-width:\s*[\d.]+", f"stroke-width: {STROKE}", " ".join(body.split()))
        root.remove(style)
    if not styles:
        raise ValueError("the SVG has no layer styles, so it is not an xschem print")
    for element in root.iter():
        name = element.attrib.pop("class", None)
        if name is not None:
            if name not in styles:
                raise ValueError(f"the SVG uses style {name} that it does not define")
            element.set("style", f"{styles[name]} {element.get('style', '')}".strip())
        if element.tag == SVG + "text":
            element.set("font-family", FONT)
    ElementTree.register_namespace("", SVG[1:-1])
    return ElementTree.tostring(root, encoding="unicode")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sascia.schematic.picture")
    parser.add_argument("svg")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1800)
    args = parser.parse_args(argv)

    with open(args.svg) as source:
        text = inline_styles(source.read())
    command = ["convert", "svg:-", "-trim", "-bordercolor", "white", "-border", "20", "-resize", f"{args.width}x",
               "+dither", "-colors", "16", args.png]
    result = subprocess.run(command,
                            input=text.encode(), capture_output=True)
    if result.returncode != 0 or result.stderr.strip():
        sys.stderr.write(result.stderr.decode())
        sys.exit(f"picture: convert failed on {args.svg}")


if __name__ == "__main__":
    main()
