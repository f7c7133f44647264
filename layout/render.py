import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
NOTE = "rendered from build/gds by layout/render.py; do not edit"

# layers worth seeing in a picture of a primitive; the rest stay hidden
SHOWN = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell",
         "Metal4", "Metal5", "MIM", "Vmim", "TopMetal1", "PolyRes", "RES", "EXTBlock", "SalBlock"}


def render(gds, png, width=800, height=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise SystemExit(f"no layer properties {lyp}")
    view.load_layer_props(str(lyp))
    view.max_hier()
    shown = 0
    for node in view.each_layer():
        name, _, purpose = node.name.partition(".")
        visible = name in SHOWN and purpose in ("drawing", "text", "")
        node.visible = visible
        shown += visible
    if not shown:
        raise SystemExit(f"{gds}: no layer of the picture was found in {lyp}")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    add_note(png, NOTE)


def add_note(png, text):
    """A tEXt chunk after the header, so the picture says where it came from."""
    data = Path(png).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise SystemExit(f"{png} is not a PNG")
    body = b"Comment\x00" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 4 + 4 + 13 + 4
    Path(png).write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description="render catalogue cells to PNG for the datasheet")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        gds = Path(args.gds) / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"no layout {gds}")
        render(gds, out / f"{cell}.png")
        print(f"{cell}: {out / (cell + '.png')}")


if __name__ == "__main__":
    main()
