"""Layers, rules and drawing steps for the layout scripts."""
import json
import os
import subprocess
import sys
import tempfile

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
BUILD = os.path.join(HERE, "..", "build", "layout")

# Layers (layer, datatype) of the kit's layer map, rule figures of its KLayout DRC deck
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}  # VIA[n] joins METAL[n] and METAL[n+1]
TEXT = {n: (l, 25) for n, (l, _) in METAL.items()}  # port labels, on the metal's text purpose
PIN = {n: (l, 2) for n, (l, _) in METAL.items()}
GRID = 0.005

# Via size, space (arrays over 3 x 3 use the wider space) and metal enclosure, per VIA index
# TopMetal1 needs 0.42 um around a TopVia1 (TV1.d), more than the box that vias() draws, so a
# caller of vias(cell, 5, ...) draws the wider TopMetal1 itself.
VIA_RULE = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05), 4: (0.19, 0.29, 0.05),
            5: (0.42, 0.42, 0.10), 6: (0.90, 1.06, 0.50)}
MIN_WIDTH = {1: 0.16, 2: 0.20, 3: 0.20, 4: 0.20, 5: 0.20, 6: 1.64, 7: 2.0}


def snap(v):
    """A coordinate on the 5 nm drawing grid."""
    return round(round(v / GRID) * GRID, 4)


def devices(tag, specs):
    """Kit PCells as gdstk cells, keyed by name.

    specs: list of (name, pcell, params). The PCells are made by layout/pcells.py under the
    Python that has KLayout, into build/layout/dev_TAG.gds.
    """
    os.makedirs(BUILD, exist_ok=True)
    out = os.path.join(BUILD, f"dev_{tag}.gds")
    todo = [{"name": n, "pcell": p, "params": q} for n, p, q in specs]
    python = os.environ.get("PYTHON_EXE", "python3")
    klayout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

    # Load the kit's PCell library in a temporary folder of its own. While it loads it writes and
    # deletes fixed file names in the temporary folder, so two layout builds at once would break
    # each other.
    with tempfile.TemporaryDirectory(prefix=f"pcells_{tag}_") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=klayout, TMPDIR=scratch)
        run = subprocess.run([python, os.path.join(HERE, "pcells.py"), out], input=json.dumps(todo),
                             text=True, env=env, capture_output=True)
    if run.returncode != 0 or not os.path.exists(out):
        sys.exit(f"layout: PCells for {tag} failed:\n{run.stdout}{run.stderr}")
    cells = {c.name: c for c in gdstk.read_gds(out).cells}
    missing = [n for n, _, _ in specs if n not in cells]
    if missing:
        sys.exit(f"layout: PCells {missing} missing from {out}")
    return cells


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on the 5 nm grid, corners in any order."""
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def wire(cell, metal, points, width):
    """A Manhattan route of the given width on METAL[metal], through the points."""
    if width < MIN_WIDTH[metal]:
        raise ValueError(f"wire on metal {metal} of {width} um is under the {MIN_WIDTH[metal]} um minimum")
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"route segment {(x0, y0)} to {(x1, y1)} is not Manhattan")
        rect(cell, METAL[metal], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def vias(cell, n, x0, y0, x1, y1):
    """As many VIA[n] cuts as fit in the box, with the box drawn on both metals it joins."""
    size, space, enc = VIA_RULE[n]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * enc + space) / (size + space) + 1e-9))
    ny = max(1, int((y1 - y0 - 2 * enc + space) / (size + space) + 1e-9))
    if x1 - x0 < size + 2 * enc - 1e-9 or y1 - y0 < size + 2 * enc - 1e-9:
        raise ValueError(f"box {x1 - x0:.3f} x {y1 - y0:.3f} um holds no via {n}")
    sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
    sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(sx + i * (size + space)), snap(sy + j * (size + space))
            rect(cell, VIA[n], cx, cy, cx + size, cy + size)
    rect(cell, METAL[n], x0, y0, x1, y1)
    rect(cell, METAL[n + 1], x0, y0, x1, y1)


def stack(cell, lo, hi, x0, y0, x1, y1):
    """Vias from METAL[lo] up to METAL[hi] in one box."""
    for n in range(lo, hi):
        vias(cell, n, x0, y0, x1, y1)


def port(cell, name, metal, x0, y0, x1, y1):
    """A port: its metal, the pin shape and the label in the middle, in the top cell."""
    rect(cell, METAL[metal], x0, y0, x1, y1)
    rect(cell, PIN[metal], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=TEXT[metal][0],
                         texttype=TEXT[metal][1]))


def place(cell, device, x, y, rotation=0.0, x_reflection=False):
    """A device at (x, y): the reference and its bounding box as placed."""
    ref = gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection)
    cell.add(ref)
    return ref


def write(top, name):
    """The cell with every cell under it, as build/layout/NAME.gds."""
    os.makedirs(BUILD, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    path = os.path.join(BUILD, f"{name}.gds")
    lib.write_gds(path)
    print(f"layout: wrote build/layout/{name}.gds")
    return path
