# ==============================================================================
# canvas.py  Drawing and routing helpers in um
# ==============================================================================

import klayout.db as db

from andlay import pcells, tech


class Canvas:
    """One top cell with shapes, PCell instances, vias and port labels, all in um."""

    def __init__(self, layout, name, cell=None, origin=(0.0, 0.0), vias=None):
        self.layout = layout
        self.cell = cell if cell is not None else layout.create_cell(name)
        self.origin = origin
        self._vias = {} if vias is None else vias

    def shifted(self, dx, dy):
        """The same cell, with every later coordinate moved by (dx, dy)."""
        return Canvas(self.layout, None, self.cell, (self.origin[0] + dx, self.origin[1] + dy), self._vias)

    def layer(self, spec):
        number, datatype = spec if isinstance(spec, tuple) else tech.LAYERS[spec]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = x0 + self.origin[0], x1 + self.origin[0]
        y0, y1 = y0 + self.origin[1], y1 + self.origin[1]
        shape = db.Box(tech.dbu(min(x0, x1)), tech.dbu(min(y0, y1)),
                       tech.dbu(max(x0, x1)), tech.dbu(max(y0, y1)))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def insert(self, child, x=0.0, y=0.0):
        x, y = x + self.origin[0], y + self.origin[1]
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(tech.dbu(x), tech.dbu(y))))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        key = (bottom, top, columns, rows)
        if key not in self._vias:
            self._vias[key] = pcells.via_stack(self.layout, bottom, top, columns, rows)
        self.insert(self._vias[key], x, y)

    def port(self, layer, name, x0, y0, x1, y1):
        """Pin shape and label of a port, on its metal in the top cell."""
        self.box(tech.PIN[layer], x0, y0, x1, y1)
        centre = ((x0 + x1) / 2 + self.origin[0], (y0 + y1) / 2 + self.origin[1])
        text = db.Text(name, db.Trans(tech.dbu(centre[0]), tech.dbu(centre[1])))
        self.cell.shapes(self.layer(tech.LABEL[layer])).insert(text)


def shapes_um(cell, layout, layer):
    """Boxes of one layer of a cell and its children, as (x0, y0, x1, y1) in um."""
    index = layout.find_layer(*tech.LAYERS[layer])
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        box = iterator.shape().bbox().transformed(iterator.trans())
        found.append((box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU))
        iterator.next()
    return sorted(set(found))
