# Drawing primitives on the kit's PCells
import os
import sys

# Find the kit's PCell library and its API without the KLayout GUI
_PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_PDK, os.path.join(_PDK, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# Name the drawing layers (GDS layer, datatype) of IHP SG13G2
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
# Name the pin and text layers of each metal
PIN = {name: (LAYERS[name][0], 2) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
TEXT = {name: (LAYERS[name][0], 25) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}


def nm(value):
    """Turn um into database units of 1 nm."""
    return int(round(value * 1000))


class Drawing:
    """One top cell, drawn by explicit shapes and kit PCell instances."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, spec):
        """Give the layout index of a (layer, datatype) pair."""
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        """Place the kit PCell NAME with its origin at (x, y) um; return its bounding box in um."""
        cell = self.layout.create_cell(name, "SG13_dev", dict(params))
        if cell is None:
            raise ValueError(f"the kit has no PCell {name}")
        trans = pya.Trans(rotation // 90, mirror, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return cell.bbox().transformed(trans).to_dtype(self.layout.dbu)

    def box(self, layer, x1, y1, x2, y2):
        """Draw a rectangle on a named drawing layer, corners in um."""
        spec = LAYERS[layer] if isinstance(layer, str) else layer
        self.top.shapes(self.layer(spec)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                                         nm(max(x1, x2)), nm(max(y1, y2))))

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
        """Place the kit's via stack from BOTTOM to TOP, centred at (x, y) um."""
        return self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                          vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)

    def label(self, net, metal, x1, y1, x2, y2):
        """Mark port NET as a pin box with its text on METAL, in the top cell."""
        self.box(metal, x1, y1, x2, y2)
        self.box(PIN[metal], x1, y1, x2, y2)
        centre = pya.Point(nm((x1 + x2) / 2), nm((y1 + y2) / 2))
        self.top.shapes(self.layer(TEXT[metal])).insert(pya.Text(net, pya.Trans(centre)))

    def write(self, path):
        """Write the GDS, folders included."""
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        return path
