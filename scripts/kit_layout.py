"""Drawing on IHP SG13G2"""

import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
POLY_RESISTOR = (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_METAL = (126, 0)
TOP_VIA = (125, 0)
PIN = {1: (8, 2), 2: (10, 2), 4: (50, 2)}

# drawing grid in um
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def make_pcells(keys, path, prefix, first=0):
    """Draw every distinct device with IHP's PCells, named PREFIX_KIND_N from N = FIRST, and write them to PATH."""
    import klayout.db as db

    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path += [str(pdk), str(pdk / "pycell4klayout-api" / "source" / "python")]

    # Load the PCell library with a temporary folder of this process's own.
    # The library writes each preprocessed module under a fixed name in the temporary folder and
    # deletes it again, so two layout scripts at once (parallel fault builds) remove each other's file.
    tempfile.tempdir = tempfile.mkdtemp(prefix="kit_pcells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None

    layout = db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(*METAL[1])
    active = layout.layer(*ACTIV)
    shapes = {}
    names = {}
    for key in sorted(keys):
        kind, width, length, fingers = key
        if kind in ("nmos", "pmos"):
            params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}
        else:
            params = {"w": f"{width:g}u", "l": f"{length:g}u"}
            # a resistor's last key field is its number of bends
            if kind == "rppd" and fingers:
                params["b"] = fingers
        print(f"PCell {kind} {params}", flush=True)
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {kind} {params} was not created")
        name = f"{prefix}_{kind}_{first + len(names)}"
        cell = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
        cell.name = name
        names[key] = name
        area = db.Region(cell.begin_shapes_rec(active)).merged().bbox()
        # a resistor has no active area, so its body gives the size
        if kind == "rppd":
            area = db.Region(cell.begin_shapes_rec(layout.layer(*POLY_RESISTOR))).merged().bbox()
        stripes = sorted((box.left * 0.001, box.right * 0.001)
                         for box in (polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(metal1)).merged().each()))
        if kind in ("nmos", "pmos"):
            if area.left != 0 or area.bottom != 0 or len(stripes) != fingers + 1:
                raise RuntimeError(f"unexpected PCell geometry for {key}: {area}, {len(stripes)} stripes")

            # the PCell leaves out contacts on some finger widths and still returns a cell
            contacts = db.Region(cell.begin_shapes_rec(layout.layer(*CONT)))
            for left, right in stripes:
                box = db.Region(db.Box(int(round(left * 1000)), 0, int(round(right * 1000)), area.top))
                if (contacts & box).is_empty():
                    raise RuntimeError(f"PCell {key} has a source or drain stripe without contacts")
        shapes[key] = (area.right * 0.001, area.top * 0.001, stripes)

    # keep only the static copies
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in names.values()]:
        if layout.is_valid_cell_index(index) and layout.cell(index).is_pcell_variant():
            layout.delete_cell(index)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return shapes, names


def label_port(cell, port, x, y, pad):
    """Label a port on Metal4 with a pin square of side pad centred at (x, y)."""
    square(cell, PIN[4], x, y, pad)
    cell.add(gdstk.Label(port, (snap(x), y), layer=PIN[4][0], texttype=PIN[4][1]))


def write_layout(library, top, out):
    """Write the library to out and report the top cell's size."""
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    box = top.bounding_box()
    print(f"wrote {out}: {box[1][0] - box[0][0]:.1f} um by {box[1][1] - box[0][1]:.1f} um", flush=True)
