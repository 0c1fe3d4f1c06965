import klayout.db as db

from protrace import tech


class Canvas:
    """a cell being drawn, in um, on the kit's layers"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._indexes = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._indexes:
            number, datatype = tech.layer(name, purpose)
            self._indexes[key] = self.layout.layer(number, datatype)
        return self._indexes[key]

    def box(self, name, x0, y0, x1, y1, purpose="drawing"):
        shape = db.Box(tech.to_dbu(min(x0, x1)), tech.to_dbu(min(y0, y1)), tech.to_dbu(max(x0, x1)), tech.to_dbu(max(y0, y1)))
        self.cell.shapes(self.index(name, purpose)).insert(shape)
        return shape

    def text(self, name, label, x, y, purpose="pin"):
        self.cell.shapes(self.index(name, purpose)).insert(db.Text(label, db.Trans(tech.to_dbu(x), tech.to_dbu(y))))

    def pin(self, name, label, x0, y0, x1, y1):
        """a pin shape on the pin purpose with its label on the pin and text purposes; the kit's
        KLayout LVS deck takes ports from the text purpose (datatype 25)"""
        self.box(name, x0, y0, x1, y1, purpose="pin")
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        for purpose in ("pin", "text"):
            self.text(name, label, x, y, purpose)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, tech.to_dbu(x), tech.to_dbu(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def shapes_um(self, child, name, purpose="drawing"):
        """boxes of one layer of a child cell, in um, sorted left to right"""
        region = db.Region(child.begin_shapes_rec(self.index(name, purpose)))
        boxes = [polygon.bbox() for polygon in region.each()]
        return sorted(((b.left * tech.DBU_UM, b.bottom * tech.DBU_UM, b.right * tech.DBU_UM, b.top * tech.DBU_UM) for b in boxes))


def snap_up(value, pitch=tech.ROUTING_PITCH_UM):
    steps = value / pitch
    return round(-(-round(steps, 6) // 1) * pitch, 6)


def snap_down(value, pitch=tech.ROUTING_PITCH_UM):
    return round((round(value / pitch, 6) // 1) * pitch, 6)
