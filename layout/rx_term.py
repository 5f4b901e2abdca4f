# Input termination layout
import functools
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import CONT, GATPOLY, METAL, NWELL, rect, vias, wire  # noqa: E402

THICK_OX = (44, 0)
QUARTER = math.pi / 2

# Termination axis, resistor row and pad-side metal
AXIS = 32.5
ROW = 52.5
LEG = 0.9               # resistor origin from the axis
PORT_METAL = 2
SPINE = 4               # vtt from the legs to the capacitor
DRAIN_WIDTH = 0.2

# Replica and level shifter
NPN = (8.4, 41.8)
RTOP_X, RBOTTOM_X, REPLICA_Y = 0.8, 2.8, 39.3
RTOP_L = 5.75
SHIFTER = (14.5, 38.6)
LV_PITCH = 1.6
HV_COLUMN = 5.4
HV_PITCH = 2.4
HV_PMOS = 3.3

PLATE_TOP = 36.6        # Metal5 edge of the decoupling capacitor


def contacts(cell, x0, y0, x1, y1):
    """As many Cont cuts as fit in the box, at 0.2 um space."""
    size, space = 0.16, 0.2
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-9))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-9))
    sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
    sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(cell, CONT, x, y, x + size, y + size)


def poly_contact(cell, x0, y0, x1, y1, metal_box):
    """A poly landing with one contact in its middle and Metal1 over it."""
    rect(cell, GATPOLY, x0, y0, x1, y1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    rect(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    rect(cell, METAL[1], *metal_box)


def mirror(x):
    return 2 * AXIS - x


def both(draw, x0, y0, x1, y1):
    """A box on the inp side and its mirror on the inn side."""
    draw(x0, y0, x1, y1)
    draw(mirror(x1), y0, mirror(x0), y1)


dev = kit.devices("rx_term", [
    ("rterm", "rppd", {"w": "5u", "l": "0.695u", "b": "0"}),
    ("rtop", "rppd", {"w": "1u", "l": f"{RTOP_L}u", "b": "0"}),
    ("rbottom", "rppd", {"w": "1u", "l": "9.4u", "b": "0"}),
    ("cdec", "cmim", {"w": "36u", "l": "36u"}),
    ("short", "pmosHV", {"w": "10u", "l": "0.45u", "ng": "1"}),
    ("plv", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ("nlv", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    ("nhv", "nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    ("phv", "pmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}),
    ("tapshort", "ntap1", {"w": "1u", "l": "1u"}),
    ("tapvdd", "ntap1", {"w": "2.4u", "l": "1u"}),
    ("tapvcc", "ntap1", {"w": f"{HV_PITCH + 1.33:.2f}u", "l": "1u"}),
    ("tapvss", "ptap1", {"w": f"{HV_COLUMN + HV_PITCH + 2.0:.2f}u", "l": "0.5u"}),
])

# The npn comes from the kit's fixed cells, because the PCell's copy has lost the texts
# by which the DRC deck recognises the device and fails nSDB.e and CntB.h1.
kit_gds = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
npn = {cell.name: cell for cell in gdstk.read_gds(kit_gds).cells}["npn13G2"]

top = gdstk.Cell("rx_term")

# Decoupling capacitor
kit.place(top, dev["cdec"], 0, 0)

# Termination legs, vtt heads facing the axis
kit.place(top, dev["rterm"], AXIS - LEG, ROW, rotation=QUARTER)
kit.place(top, dev["rterm"], AXIS + LEG, ROW, rotation=QUARTER, x_reflection=True)
head_left, head_right = AXIS - LEG - 1.125, AXIS - LEG - 0.825
head_bottom, head_top = ROW + 0.02, ROW + 4.98

# Join the vtt heads across the axis
vias(top, 1, AXIS - 0.77, head_bottom, AXIS + 0.77, head_top)
kit.stack(top, 2, SPINE, AXIS - 0.2, head_bottom, AXIS + 0.2, head_top)

# Ports straight over the pad heads
for n in range(1, PORT_METAL):
    both(functools.partial(vias, top, n), head_left, head_bottom, head_right, head_top)
kit.port(top, "inp", PORT_METAL, head_left, head_bottom, head_right, head_top)
kit.port(top, "inn", PORT_METAL, mirror(head_right), head_bottom, mirror(head_left), head_top)

# Calibration short on the axis, one finger
short_y = ROW - 11.62
kit.place(top, dev["short"], AXIS - 0.565, short_y)
for side in (-1, 1):
    x_head, x_drain = AXIS + side * (LEG + 0.975), AXIS + side * 0.415
    wire(top, 1, [(x_head, ROW + 0.1), (x_head, ROW - 0.9), (x_drain, ROW - 0.9), (x_drain, short_y + 9.8)],
         DRAIN_WIDTH)

# Contact the short's gate below its finger
gate_y = short_y - 0.43
gate_pad = (AXIS - 0.15, gate_y - 0.17, AXIS + 0.15, gate_y + 0.17)
poly_contact(top, AXIS - 0.225, short_y - 0.68, AXIS + 0.225, short_y - 0.18, gate_pad)
vias(top, 1, *gate_pad)
rect(top, THICK_OX, AXIS - 1.185, short_y - 0.98, AXIS + 1.185, short_y - 0.62)

# Tie the short's well to vtt below the gate
tap_y = short_y - 2.28
kit.place(top, dev["tapshort"], AXIS - 0.5, tap_y)
rect(top, NWELL, AXIS - 1.185, tap_y - 0.24, AXIS + 1.185, short_y - 0.62)
vias(top, 1, AXIS - 0.42, tap_y + 0.03, AXIS + 0.42, tap_y + 0.97)
kit.stack(top, 2, SPINE, AXIS - 0.42, tap_y + 0.03, AXIS + 0.42, tap_y + 0.97)

# Bring vtt down the axis to the capacitor's top plate
stack_y = PLATE_TOP + 0.4
wire(top, SPINE, [(AXIS, head_top - 0.2), (AXIS, stack_y + 0.6)], 0.4)
kit.stack(top, SPINE, 5, AXIS - 0.6, stack_y, AXIS + 0.6, stack_y + 1.2)
vias(top, 5, AXIS - 0.31, stack_y + 0.29, AXIS + 0.31, stack_y + 0.91)
kit.port(top, "vtt", 6, AXIS - 1.0, 35.0, AXIS + 1.0, stack_y + 1.4)

# Replica resistors and diode
qx, qy = NPN
kit.place(top, dev["rtop"], RTOP_X, REPLICA_Y)
kit.place(top, dev["rbottom"], RBOTTOM_X, REPLICA_Y)
kit.place(top, npn, qx, qy)

# Contact the npn's own p+ ring as its guard ring
sides = [(qx - 3.15, qy - 3.13, qx - 2.65, qy + 3.58), (qx + 2.65, qy - 3.13, qx + 3.15, qy + 3.58)]
ends = [(qx - 2.65, qy - 3.13, qx + 2.65, qy - 2.63), (qx - 2.65, qy + 3.08, qx + 2.65, qy + 3.58)]
for x0, y0, x1, y1 in sides:
    rect(top, METAL[1], x0, y0, x1, y1)
    contacts(top, x0 + 0.17, y0 + 0.6, x1 - 0.17, y1 - 0.6)
for x0, y0, x1, y1 in ends:
    rect(top, METAL[1], x0, y0, x1, y1)
    contacts(top, x0 + 0.2, y0 + 0.17, x1 - 0.2, y1 - 0.17)

# Join base and collector on the diode's left
rect(top, METAL[1], qx - 1.6, qy - 1.26, qx - 1.2, qy + 1.25)
rect(top, METAL[1], qx - 1.6, qy + 1.01, qx - 0.925, qy + 1.25)
rect(top, METAL[1], qx - 1.6, qy - 1.26, qx - 0.975, qy - 1.02)
vias(top, 1, qx - 1.6, qy - 1.26, qx - 1.2, qy - 0.6)

# Feed the replica's vtt to the top plate
vx, vy = RTOP_X + 0.19, PLATE_TOP + 0.4
vias(top, 1, RTOP_X + 0.02, REPLICA_Y - 0.43, RTOP_X + 0.98, REPLICA_Y - 0.13)
wire(top, 2, [(RTOP_X + 0.5, REPLICA_Y - 0.28), (RTOP_X + 0.5, vy + 0.31), (qx - 1.4, vy + 0.31),
              (qx - 1.4, qy - 0.93)], 0.3)
kit.stack(top, 2, 6, vx, vy, vx + 0.62, vy + 0.62)
rect(top, METAL[6], vx - 0.6, 35.0, vx + 1.22, vy + 1.05)

# Emitter to the bottom resistor's upper head
emitter_y = REPLICA_Y + 9.68
vias(top, 1, RBOTTOM_X + 0.02, emitter_y - 0.15, RBOTTOM_X + 0.98, emitter_y + 0.15)
wire(top, 2, [(qx, qy), (qx, emitter_y), (RBOTTOM_X + 0.5, emitter_y)], 0.4)

# Ground the bottom resistor and the guard ring on the bottom plate
rect(top, METAL[1], RBOTTOM_X + 0.02, REPLICA_Y - 0.43, qx - 2.65, REPLICA_Y - 0.13)
kit.stack(top, 1, 5, qx + 0.5, qy - 3.13, qx + 2.5, qy - 2.63)
rect(top, METAL[5], qx + 0.5, PLATE_TOP - 0.3, qx + 2.5, qy - 2.63)

# Thin-oxide inverters: cal_short to cal_n, then level_up's a to ab
sx, sy = SHIFTER
for x in (sx, sx + LV_PITCH):
    kit.place(top, dev["nlv"], x, sy)
    kit.place(top, dev["plv"], x, sy + 1.18)
    poly_contact(top, x + 0.10, sy + 0.68, x + 0.47, sy + 1.0, (x + 0.10, sy + 0.68, x + 0.40, sy + 1.0))
    rect(top, METAL[1], x + 0.58, sy, x + 0.74, sy + 2.18)
    rect(top, METAL[1], x + 0.07, sy - 0.85, x + 0.23, sy)
    rect(top, METAL[1], x + 0.07, sy + 2.18, x + 0.23, sy + 2.83)
rect(top, NWELL, sx - 0.55, sy + 0.87, sx + 2.95, sy + 4.05)
kit.place(top, dev["tapvdd"], sx - 0.1, sy + 2.8)
vias(top, 1, sx + 0.5, sy + 2.83, sx + 1.9, sy + 3.77)
kit.port(top, "vdd", 2, sx + 0.5, sy + 2.83, sx + 1.9, sy + 3.77)

# Take cal_short in on the first gate
rect(top, METAL[1], sx - 0.9, sy + 0.68, sx + 0.40, sy + 1.0)
vias(top, 1, sx - 0.9, sy + 0.68, sx - 0.6, sy + 1.0)
kit.port(top, "cal_short", 2, sx - 1.6, sy + 0.68, sx - 0.6, sy + 1.0)

# Thick-oxide columns: pull-down below, cross-coupled pull-up above
hv = [sx + HV_COLUMN, sx + HV_COLUMN + HV_PITCH]
pmos_y = sy + HV_PMOS
for x in hv:
    kit.place(top, dev["nhv"], x, sy)
    kit.place(top, dev["phv"], x, pmos_y)
    poly_contact(top, x + 0.34, sy - 0.52, x + 0.79, sy - 0.18, (x + 0.415, sy - 0.53, x + 0.715, sy - 0.21))
    vias(top, 1, x + 0.415, sy - 0.53, x + 0.715, sy - 0.21)
    pull_up_pad = (x + 0.415, pmos_y + 0.72, x + 0.715, pmos_y + 1.04)
    poly_contact(top, x + 0.34, pmos_y + 0.68, x + 0.79, pmos_y + 1.03, pull_up_pad)
    vias(top, 1, *pull_up_pad)
    rect(top, METAL[1], x + 0.9, sy, x + 1.06, pmos_y + 0.5)
    vias(top, 1, x + 0.9, sy + 2.4, x + 1.22, sy + 2.72)
    rect(top, METAL[1], x + 0.07, sy - 0.85, x + 0.23, sy)
    rect(top, METAL[1], x + 0.07, pmos_y + 0.5, x + 0.23, pmos_y + 1.63)
hv_left, hv_right = hv[0] - 0.62, hv[1] + 1.75
rect(top, THICK_OX, hv_left, sy - 0.52, hv_right, pmos_y + 1.12)
kit.place(top, dev["tapvcc"], hv[0] - 0.1, pmos_y + 1.6)
rect(top, NWELL, hv_left, pmos_y - 0.62, hv_right, pmos_y + 2.84)

# Ground the nMOS sources on one p+ rail
kit.place(top, dev["tapvss"], sx - 0.6, sy - 1.3)
rect(top, METAL[1], sx - 0.6, sy - 1.25, hv[1] + 1.4, sy - 0.85)
kit.stack(top, 1, 5, sx + 3.3, sy - 1.25, sx + 4.7, sy - 0.85)
kit.port(top, "vss", 5, sx + 3.3, PLATE_TOP - 0.3, sx + 4.7, sy - 0.85)

# Route cal_n and ab to the pull-down gates
vias(top, 1, sx + 0.58, sy + 0.68, sx + 0.90, sy + 1.0)
vias(top, 1, sx + LV_PITCH + 0.10, sy + 0.68, sx + LV_PITCH + 0.40, sy + 1.0)
wire(top, 2, [(sx + 0.74, sy + 0.84), (hv[0] + 0.565, sy + 0.84), (hv[0] + 0.565, sy - 0.37)], 0.32)
vias(top, 1, sx + LV_PITCH + 0.58, sy + 1.5, sx + LV_PITCH + 0.90, sy + 1.82)
wire(top, 2, [(sx + LV_PITCH + 0.74, sy + 1.66), (hv[1] + 0.565, sy + 1.66), (hv[1] + 0.565, sy - 0.37)], 0.32)

# Cross-couple: yb on Metal2, y on Metal3
pull_up_y = pmos_y + 0.88
wire(top, 2, [(hv[0] + 1.06, sy + 2.56), (hv[0] + 1.06, sy + 3.2), (hv[1] + 0.565, sy + 3.2),
              (hv[1] + 0.565, pull_up_y)], 0.3)
vias(top, 2, hv[1] + 0.9, sy + 2.4, hv[1] + 1.22, sy + 2.72)
vias(top, 2, hv[0] + 0.415, pull_up_y - 0.16, hv[0] + 0.715, pull_up_y + 0.34)
wire(top, 3, [(hv[1] + 1.06, sy + 2.56), (hv[1] + 1.06, sy + 4.7), (hv[0] + 0.565, sy + 4.7),
              (hv[0] + 0.565, pull_up_y)], 0.3)

# Drive the short's gate from y
wire(top, 2, [(hv[1] + 1.06, sy + 2.56), (hv[1] + 2.5, sy + 2.56), (hv[1] + 2.5, gate_y), (AXIS, gate_y)], 0.3)

# Supply vcc to the pull-ups and the replica
vcc_y = pmos_y + 2.1
vias(top, 1, hv[0] + 0.4, vcc_y - 0.45, hv[1] + 0.9, vcc_y + 0.45)
wire(top, 2, [(hv[0] + 1.0, vcc_y), (hv[0] + 1.0, ROW + 0.1), (RTOP_X + 0.5, ROW + 0.1)], 0.4)
vias(top, 1, RTOP_X + 0.02, REPLICA_Y + RTOP_L + 0.13, RTOP_X + 0.98, REPLICA_Y + RTOP_L + 0.43)
rect(top, METAL[2], RTOP_X + 0.02, REPLICA_Y + RTOP_L + 0.13, RTOP_X + 0.98, ROW + 0.3)
kit.port(top, "vcc", 2, hv[0] + 0.4, vcc_y - 0.45, hv[1] + 0.9, vcc_y + 0.45)

kit.write(top, "rx_term")
