# ============================================================================
# kerf_lna_fill.py  --  kit's filler on a copy of the macro
# ============================================================================

import os
import subprocess
import sys
import tempfile

import klayout.db as db

FILLER = "ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py"

# The filler fills only the holes of EdgeSeal, which a macro has none of, so
# the copy gets a ring around its outline for the run and loses it after.
EDGE_SEAL = (39, 0)
RING      = 1.0

# filled layers, and the marker that keeps each one's fill out
#              drawn  filler  marker
LAYERS = {
    "Activ":     (1,   22,    (5, 23)),
    "GatPoly":   (5,   22,    (5, 23)),
    "Metal1":    (8,   22,    (160, 0)),
    "Metal2":    (10,  22,    (160, 0)),
    "Metal3":    (30,  22,    (160, 0)),
    "Metal4":    (50,  22,    (160, 0)),
    "Metal5":    (67,  22,    (160, 0)),
    "TopMetal1": (126, 22,    (160, 0)),
    "TopMetal2": (134, 22,    (160, 0)),
}


def read(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError("%s holds no cell %s" % (path, name))
    return layout, cell


def region(layout, cell, number, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()


def framed(source, name, path):
    layout, cell = read(source, name)
    outline = cell.bbox()
    ring = db.Region(outline.enlarged(int(RING / layout.dbu))) - db.Region(outline)
    cell.shapes(layout.layer(*EDGE_SEAL)).insert(ring)
    layout.write(path)
    return outline


def run_filler(framed_path, filled_path):
    root = os.environ.get("PDK_ROOT", "")
    script = os.path.join(root, FILLER)
    if not os.path.isfile(script):
        raise ValueError("PDK_ROOT holds no %s" % FILLER)
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       KLAYOUT_PATH=os.path.join(root, "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-n", "sg13g2", "-zz", "-r", script,
               "-rd", "output_file=%s" % filled_path, framed_path]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(filled_path):
        raise ValueError("filler failed (status %d): %s" % (result.returncode, result.stderr[-2000:]))


def checked(filled_path, name, outline, output):
    layout, cell = read(filled_path, name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == EDGE_SEAL:
            layout.clear_layer(index)
    if cell.bbox() != outline:
        raise ValueError("filled copy is %s, the macro %s" % (cell.bbox(), outline))

    counts = {}
    for metal, (drawn, filler, marker) in LAYERS.items():
        fill = region(layout, cell, drawn, filler)
        inside = fill & region(layout, cell, *marker)
        if not inside.is_empty():
            box = inside.bbox()
            raise ValueError("%s fill inside its no-fill marker at (%.2f, %.2f)"
                             % (metal, box.left * layout.dbu, box.bottom * layout.dbu))
        counts[metal] = fill.count()
    if not any(counts.values()):
        raise ValueError("the filler drew nothing")
    layout.write(output)
    return counts


def main(argv):
    if len(argv) != 4:
        print("usage: kerf_lna_fill.py GDS CELL OUTPUT", file=sys.stderr)
        return 2
    source, name, output = argv[1:]
    with tempfile.TemporaryDirectory(prefix="kerf_lna_fill_") as folder:
        framed_path = os.path.join(folder, "framed.gds")
        filled_path = os.path.join(folder, "filled.gds")
        outline = framed(source, name, framed_path)
        run_filler(framed_path, filled_path)
        counts = checked(filled_path, name, outline, output)
    for metal, count in counts.items():
        print("%-10s %6d fill shapes" % (metal, count))
    print("wrote %s" % output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
