from protrace import tech

KINDS = ("ptap", "ntap")
WIDTH_UM = 1.0
SIDES = ("bottom", "top", "left", "right")


def sides(inner, width=WIDTH_UM):
    """the four tap rectangles around an inner box; bottom and top span the corners"""
    x0, y0, x1, y1 = inner
    return {
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
        "left": (x0 - width, y0, x0, y1),
        "right": (x1, y0, x1 + width, y1),
    }


def draw(canvas, kind, inner, net, width=WIDTH_UM):
    """a closed tap ring in the layers of the kit's ptap1 or ntap1; returns the outer box"""
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {KINDS}")
    contact = tech.rule("Cnt_a")
    spacing = tech.rule("Cnt_b") + 0.02
    implant = tech.rule("pSD_c1")
    for side, (x0, y0, x1, y1) in sides(inner, width).items():
        canvas.box("Activ", x0, y0, x1, y1)
        canvas.box("Metal1", x0, y0, x1, y1)
        if kind == "ptap":
            canvas.box("pSD", x0 - implant, y0 - implant, x1 + implant, y1 + implant)
        horizontal = side in ("bottom", "top")
        length = (x1 - x0) if horizontal else (y1 - y0)
        margin = (width - contact) / 2 if horizontal else 0.3
        count = max(1, int((length - 2 * margin + spacing) // (contact + spacing)))
        used = count * contact + (count - 1) * spacing
        start = (x0 if horizontal else y0) + (length - used) / 2
        start = round(round(start / tech.GRID_UM) * tech.GRID_UM, 4)
        for index in range(count):
            along = round(start + index * (contact + spacing), 4)
            if horizontal:
                cx, cy = along, (y0 + y1) / 2 - contact / 2
            else:
                cx, cy = (x0 + x1) / 2 - contact / 2, along
            canvas.box("Cont", cx, cy, cx + contact, cy + contact)
    return inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width
