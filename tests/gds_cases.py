# Small layouts for the layout script tests

import subprocess
import sys

import klayout.db as db

LABEL = (50, 25)

# Kit layers, repeated here rather than imported from the layout code, so a swapped layer there shows up
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, labels=(), cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, x, y in labels:
        top.shapes(layout.layer(*LABEL)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run_script(script, path, *options):
    result = subprocess.run([sys.executable, str(script), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result
