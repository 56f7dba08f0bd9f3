from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawn layer, from the kit's layer map (sg13g2.map)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


class ReadFault(Exception):
    pass


class KitLayout:
    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise ReadFault(f"{path}: no such file")
        if path.stat().st_size == 0:
            raise ReadFault(f"{path}: empty file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ReadFault(f"{path}: unreadable ({error})") from None
        if cell is None:
            tops = list(self.layout.top_cells())
            if len(tops) != 1:
                names = ", ".join(top.name for top in tops) or "none"
                raise ReadFault(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise ReadFault(f"{path}: no cell {cell}")
        if self.top.bbox().empty():
            raise ReadFault(f"{path}: cell {self.top.name} is empty")
        self.dbu = self.layout.dbu
        self.name = self.top.name

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def to_um(self, value):
        return value * self.dbu

    def where(self, box):
        centre = box.center()
        return self.to_um(centre.x), self.to_um(centre.y)

