#!/usr/bin/env python3
# Nanrail layout plots

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 720
CAPTION_SPACING = 7.5

# GDS layer, datatype, colour and dither pattern, drawn bottom first
LAYERS = [
    ("nwell", 64, 20, 0x9ccc9c, 1),
    ("diff", 65, 20, 0x2e8b57, 0),
    ("tap", 65, 44, 0x8b5a2b, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("metal1", 68, 20, 0x4060e0, 5),
    ("metal2", 69, 20, 0xc080e0, 9),
    ("metal3", 70, 20, 0xe0a020, 0),
    ("mim", 89, 44, 0x20a0a0, 0),
]

# each drawn block, the room for its captions in um and its groups, bottom to top and
# left to right where columns stand side by side, None for a ring left without a caption
BLOCKS = {
    "nanrail_input": (40.0, [
        "N sense tail",
        "N sense pair",
        "N tails, 4I and 3I",
        "N monitor pair",
        "N pair",
        "P pair",
        "P monitor pair",
        "P tails, 4I and 3I",
        "P sense pair",
        "P sense tail",
    ]),
    "nanrail_sum": (70.0, [
        "fold units, common centroid",
        "N cascodes, a and b side",
        "level shift and class-AB N",
        "top mirror, common centroid",
        "P cascode, mirror branch",
        "P cascode, output branch",
        "class-AB P",
    ]),
    "nanrail_trimdac": (90.0, [
        "switches and kick capacitor",
        "P sign inverter and kick",
        "unit array",
    ]),
    "nanrail_output": (80.0, [
        "N clamp, replicas, power-down",
        "",
        "P and N drivers",
        "P clamp, replicas, power-down",
        "",
        "trim-mode switches",
        "divider under the capacitors",
    ]),
    "nanrail_bias": (100.0, [
        "resistor segments and dummies",
        "N replica, class-AB N, clamps",
        "P mirror A B B A, units on pb",
        "class-AB P device",
        "N mirror, common centroid",
        "P cascode replicas",
        "N start-up",
        "fold and cascode references",
        "P start-up",
        "class-AB P copy, clamps",
        "P cascode replica",
    ]),
    "nanrail_trimref": (100.0, [
        "N unit lines",
        "loop resistor",
        "P unit lines, weights",
        "P sense drains, copy",
        "N sense drains, copy",
        "loop, kick, N clamps",
        "loop diode, P clamps",
    ]),
    "nanrail_ctrl": (75.0, [
        "level shifters, vccd and vdd wells",
        "cmp path and power-down hold",
        "hold pull-up",
    ]),
    "nanrail_inswitch": (50.0, [
        "N switches, inp and inn mirrored",
        "P switches, inp and inn mirrored",
    ]),
}


# blocks whose groups are drawn as columns side by side, one caption a group
JOINED_COLUMNS = {"nanrail_ctrl", "nanrail_inswitch"}


def plot(cell, room, groups):
    gds = ROOT / f"build/layout/{cell}.gds"
    png = ROOT / f"doc/{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"missing {gds.relative_to(ROOT)}, run make layout first")
    print(f"reading {gds.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    # show the layers alone on white
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("text-visible", "false")
    view.max_hier()

    # caption each group beside its tap ring
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    rings = db.Region(top.begin_shapes_rec(layout.layer(65, 44))).merged()
    boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in rings.each()), key=lambda b: (b.bottom, b.left))

    # join the rings of a group's columns, which share their bottom edge
    if cell in JOINED_COLUMNS:
        groups_boxes = []
        for box in boxes:
            if groups_boxes and abs(groups_boxes[-1].bottom - box.bottom) < 0.01:
                groups_boxes[-1] += box
            else:
                groups_boxes.append(box)
        boxes = groups_boxes
    if len(boxes) != len(groups):
        sys.exit(f"{cell}: found {len(boxes)} tap rings, expected {len(groups)}")
    # Rings side by side can share a height, so each caption keeps a spacing from the one below.
    right = top.dbbox().right
    placed = sorted(((box, caption) for box, caption in zip(boxes, groups) if caption is not None),
                    key=lambda pair: pair[0].center().y)
    heights = []
    for ring, _ in placed:
        heights.append(ring.center().y if not heights else max(ring.center().y, heights[-1] + CAPTION_SPACING))
    overflow = heights[-1] - (top.dbbox().top - CAPTION_SPACING) if heights else 0.0
    if overflow > 0:
        heights = [height - overflow for height in heights]
        for index in reversed(range(len(heights) - 1)):
            heights[index] = min(heights[index], heights[index + 1] - CAPTION_SPACING)
    for (ring, caption), caption_y in zip(placed, heights):
        note = lay.Annotation()
        note.p1 = db.DPoint(ring.right + 2.0, ring.center().y)
        note.p2 = db.DPoint(right + 10.0, caption_y)
        note.fmt = caption
        note.style = lay.Annotation.StyleArrowStart
        note.outline = lay.Annotation.OutlineDiag
        note.main_position = lay.Annotation.PositionP2
        note.main_xalign = lay.Annotation.AlignLeft
        view.insert_annotation(note)

    # size the picture to the block and its captions
    box = top.dbbox().enlarged(2.0, 2.0)
    box.right += room
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {png.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um, {png.stat().st_size // 1024} KB")


def main():
    for cell, (room, groups) in BLOCKS.items():
        plot(cell, room, groups)


if __name__ == "__main__":
    main()
