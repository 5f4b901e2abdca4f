# CTLE layout
import math

import gdstk

import kit
from kit import CONT, GATPOLY, METAL, rect, stack, vias

# Size the devices
SWITCH_FINGERS = {0: 2, 1: 4, 2: 8, 3: 16}
TAIL_FINGERS = 14
RE_L = 2.1
LOAD_L = 0.6
REM_L = 6.7
RF_L = 2.0

# Size the guard rings and tap strips
RING_W = 0.8
PAIR_RING = (-20.1, 11.47, 20.1, 20.98)
FOLD_RING = (-4.55, -4.98, 4.55, 4.53)  # about the inductor npn, flipped
SWITCH_W = {k: round(0.51 * n + 0.3, 3) for k, n in SWITCH_FINGERS.items()}
TAPS = {
    "pair_row": (PAIR_RING[2] - PAIR_RING[0], RING_W),
    "pair_side": (RING_W, round(PAIR_RING[3] - PAIR_RING[1] - 2 * RING_W, 3)),
    "fold_row": (FOLD_RING[2] - FOLD_RING[0], RING_W),
    "fold_side": (RING_W, round(FOLD_RING[3] - FOLD_RING[1] - 2 * RING_W, 3)),
    "fold_tail_tap": (2.4, RING_W),
    **{f"switch{k}_tap": (w, RING_W) for k, w in SWITCH_W.items()},
}

dev = kit.devices("ctle", [
    ("npn2", "npn13G2", {"Nx": 2}),
    ("npn1", "npn13G2", {"Nx": 1}),
    ("rs", "rppd", {"w": "1u", "l": "4u", "b": "0"}),
    ("rd", "rppd", {"w": "1u", "l": "16u", "b": "0"}),
    ("re", "rppd", {"w": "2u", "l": f"{RE_L}u", "b": "0"}),
    ("rl", "rppd", {"w": "1u", "l": f"{LOAD_L}u", "b": "0"}),
    ("rem", "rppd", {"w": "1u", "l": f"{REM_L}u", "b": "0"}),
    ("rf", "rhigh", {"w": "0.5u", "l": f"{RF_L}u", "b": "0"}),
    ("rh", "rhigh", {"w": "0.5u", "l": "10u", "b": "0"}),
    ("cs", "cmim", {"w": "6u", "l": "6u"}),
    ("cn", "cmim", {"w": "3u", "l": "3u"}),
    ("cu", "cmim", {"w": "7u", "l": "7u"}),
    ("mt", "nmos", {"w": f"{4 * TAIL_FINGERS}u", "l": "0.5u", "ng": str(TAIL_FINGERS)}),
    ("mf", "nmos", {"w": "8u", "l": "0.5u", "ng": "2"}),
    *[(f"s{k}", "nmos", {"w": f"{3 * n}u", "l": "0.13u", "ng": str(n)}) for k, n in SWITCH_FINGERS.items()],
    *[(name, "ptap1", {"w": f"{w:g}u", "l": f"{l:g}u"}) for name, (w, l) in TAPS.items()],
])

top = gdstk.Cell("ctle")


def labelled_npn(name, device, x_label):
    """An npn13G2 with the texts that the DRC decks know it by: its model and its emitter pin."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    cell.add(gdstk.Label("npn13G2", (x_label, 1.9), layer=63, texttype=0))
    cell.add(gdstk.Label("E", (x_label, 0.0), layer=63, texttype=0))
    return cell


pair_unit = labelled_npn("pair_unit", dev["npn2"], 0.925)
fold_unit = labelled_npn("fold_unit", dev["npn1"], 0.0)
LEFT, RIGHT = -1, 1


def put(cell, x, y, side=LEFT, turn=0):
    """Place a device on the left as given, or its mirror image on the right."""
    if side == LEFT:
        return kit.place(top, cell, x, y, rotation=math.radians(turn))
    return kit.place(top, cell, -x, y, rotation=math.radians(180 - turn), x_reflection=True)


def both(layer, x0, y0, x1, y1):
    """A rectangle and its mirror image."""
    rect(top, layer, x0, y0, x1, y1)
    rect(top, layer, -x0, y0, -x1, y1)


def pad_stack(cell, lo, hi, x0, y0, x1, y1):
    """Vias from METAL[lo] up to METAL[hi] on a pin, the box grown to hold one via where it is narrow."""
    x0, x1 = sorted((x0, x1))
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    hx, hy = max(x1 - x0, 0.3) / 2, max(y1 - y0, 0.3) / 2
    stack(cell, lo, hi, xc - hx, yc - hy, xc + hx, yc + hy)


def both_stack(lo, hi, x0, y0, x1, y1):
    pad_stack(top, lo, hi, x0, y0, x1, y1)
    pad_stack(top, lo, hi, -x0, y0, -x1, y1)


def ring(name, box, dx=0.0, dy=0.0):
    """A closed p-tap ring of two rows and two sides, its Metal1 joined at the corners."""
    x0, y0, x1, y1 = box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy
    kit.place(top, dev[f"{name}_row"], x0, y0)
    kit.place(top, dev[f"{name}_row"], x0, y1 - RING_W)
    for x in (x0, x1 - RING_W):
        kit.place(top, dev[f"{name}_side"], x, y0 + RING_W)
        rect(top, METAL[1], x + 0.2, y0 + 0.1, x + RING_W - 0.2, y1 - 0.1)


def switch_block(k):
    """Boost switch k with its tap below, its hold resistor beside it and the via up to its plate."""
    width = SWITCH_W[k]
    cell = gdstk.Cell(f"switch{k}")
    cell.add(gdstk.Reference(wired_mos(f"switch{k}_mos", dev[f"s{k}"], SWITCH_FINGERS[k], 3.0, 0.51, 0.13)))

    # tie the source and hold resistor to the tap
    cell.add(gdstk.Reference(dev[f"switch{k}_tap"], (0, -1.9)))
    rect(cell, METAL[1], 0.2, -1.3, width - 0.2, -0.8)
    xr = width + 0.8
    cell.add(gdstk.Reference(dev["rh"], (xr, -0.9)))
    rect(cell, METAL[1], width - 0.2, -1.31, xr + 0.48, -0.9)

    # take the drain to the resistor and the plate
    drain = 0.07 + 0.51 + 0.08 + 0.15
    rect(cell, METAL[2], drain, 1.25, xr + 0.5, 1.75)
    rect(cell, METAL[2], xr, 1.25, xr + 0.5, 9.51)
    pad_stack(cell, 1, 2, xr + 0.02, 9.25, xr + 0.48, 9.51)
    stack(cell, 2, 5, xr, 1.25, xr + 0.5, 1.75)

    # land the control line
    if k == 0:
        rect(cell, METAL[1], -0.7, 3.2, 0.3, 3.46)
        stack(cell, 1, 3, -0.7, 3.0, -0.2, 3.5)
    else:
        stack(cell, 1, 3, 0.3, 3.2, 0.8, 3.8)
    return cell


def wired_mos(name, device, fingers, finger_w, pitch, length, drain_vias=1):
    """An nMOS with its gates joined above, sources joined below on Metal1 and drains on Metal2.

    Drains are the inner strips, so the switched node sees the smaller junction.
    """
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    strips = [0.07 + pitch * i for i in range(fingers + 1)]

    # join the gates above
    g0, g1 = 0.34, 0.34 + pitch * (fingers - 1) + length
    reach = max(0.0, 0.15 - length / 2)  # short gates leave the end contacts too little poly
    rect(cell, GATPOLY, g0 - reach, finger_w + 0.18, g1 + reach, finger_w + 0.48)
    for i in range(fingers):
        xg = 0.34 + pitch * i + length / 2
        rect(cell, CONT, xg - 0.08, finger_w + 0.25, xg + 0.08, finger_w + 0.41)
    rect(cell, METAL[1], g0 + length / 2 - 0.13, finger_w + 0.2, g1 - length / 2 + 0.13, finger_w + 0.46)

    # join the sources below
    for x in strips[::2]:
        rect(cell, METAL[1], x, -0.5, x + 0.16, 0)
    rect(cell, METAL[1], strips[0], -0.9, strips[-1] + 0.16, -0.5)

    # join the drains on Metal2
    ys = [finger_w / 2 + (j - (drain_vias - 1) / 2) * 0.6 for j in range(drain_vias)]
    for x in strips[1::2]:
        xc = x + 0.08
        for y in ys:
            rect(cell, METAL[1], xc - 0.145, y - 0.145, xc + 0.145, y + 0.145)
            rect(cell, kit.VIA[1], xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
    x0, x1 = strips[1] + 0.08 - 0.15, strips[-2] + 0.08 + 0.15
    rect(cell, METAL[2], x0, min(ys) - 0.25, x1, max(ys) + 0.25)
    return cell


# Locate the pair unit pins
NPN_XC = 0.925
NPN_BASE = (-1.26, -1.02)
NPN_COLL = (1.02, 1.46)

# Set the pair row
Y_PAIR = 16.0
X_INNER = -7.4  # unit B origin; leaves the axis gap for xre
X_OUTER = X_INNER - 8.15  # unit A origin, Activ abutting B
XA, XB = X_OUTER + NPN_XC, X_INNER + NPN_XC

# Set the track heights
# Keep each pair of base or output tracks 0.6 um apart. The two carry opposite phases, so
# their coupling counts twice, and at 0.15 um the base tracks alone cost 0.2 dB of top-code peaking.
Y_BP = (Y_PAIR - 3.05, Y_PAIR - 2.75)
Y_BN = (Y_PAIR - 2.15, Y_PAIR - 1.85)
Y_E1 = (Y_PAIR + 0.2, Y_PAIR + 0.7)
Y_E2 = (Y_PAIR - 0.75, Y_PAIR - 0.25)
Y_OP = (Y_PAIR + 2.1, Y_PAIR + 2.4)
Y_ON = (Y_PAIR + 3.0, Y_PAIR + 3.3)

# Place the pair ABBA, q1 outer
for side in (LEFT, RIGHT):
    put(pair_unit, X_OUTER, Y_PAIR, side)
    put(pair_unit, X_INNER, Y_PAIR, side)

# Widen the base and collector pins
for xc in (XA, XB):
    both(METAL[1], xc - 0.5, Y_PAIR - 1.75, xc + 0.5, Y_PAIR + NPN_BASE[1])
    both(METAL[1], xc - 0.5, Y_PAIR + NPN_COLL[0], xc + 0.5, Y_PAIR + 1.75)

# Join q1 bases and collectors on Metal2
both_stack(1, 2, XA - 0.5, Y_PAIR - 1.75, XA + 0.5, Y_PAIR - 1.02)
both(METAL[2], XA - 0.5, Y_BP[0], XA + 0.5, Y_PAIR - 1.02)
rect(top, METAL[2], XA - 0.5, Y_BP[0], -XA + 0.5, Y_BP[1])
both_stack(1, 2, XA - 0.5, Y_PAIR + 1.02, XA + 0.5, Y_PAIR + 1.75)
both(METAL[2], XA - 0.5, Y_PAIR + 1.02, XA + 0.5, Y_ON[1])
rect(top, METAL[2], XA - 0.5, Y_ON[0], -XA + 0.5, Y_ON[1])

# Join q2 bases and collectors on Metal3
both_stack(1, 3, XB - 0.5, Y_PAIR - 1.75, XB + 0.5, Y_PAIR - 1.02)
both(METAL[3], XB - 0.5, Y_BN[0], XB + 0.5, Y_PAIR - 1.02)
both_stack(1, 3, XB - 0.5, Y_PAIR + 1.02, XB + 0.5, Y_PAIR + 1.75)
both(METAL[3], XB - 0.5, Y_PAIR + 1.02, XB + 0.5, Y_OP[1])
rect(top, METAL[3], XB - 0.5, Y_OP[0], -XB + 0.5, Y_OP[1])

# Tap q1 emitters high, q2 low
both_stack(2, 3, XA - 1.5, Y_E1[0], XA + 1.5, Y_E1[1])
both_stack(2, 3, XB - 1.5, Y_E2[0], XB + 1.5, Y_E2[1])

# Lay the degeneration across the axis
put(dev["re"], RE_L / 2, Y_PAIR - 1.0, LEFT, 90)
stack(top, 1, 3, -RE_L / 2 - 0.43, Y_E1[0], -RE_L / 2 - 0.13, Y_E1[1])
stack(top, 1, 3, RE_L / 2 + 0.13, Y_E2[0], RE_L / 2 + 0.43, Y_E2[1])

# Ring the pair with a p-tap
ring("pair", PAIR_RING)

# Place the input high-pass
for side in (LEFT, RIGHT):
    put(dev["cs"], -9.9, 2.6, side)
    put(dev["rs"], -12.0, 2.6, side)

# Wire inp to the capacitor and resistor, both to bp
both_stack(1, 6, -12.15, 0.2, -10.85, 1.5)
both(METAL[1], -11.98, 1.5, -11.02, 2.47)
both_stack(1, 2, -11.8, 6.73, -11.2, 7.03)
both(METAL[2], -11.8, 6.73, -11.2, 10.35)
both(METAL[2], -11.8, 9.85, -8.13, 10.35)
both(METAL[5], -10.5, 9.2, -9.5, 10.6)
both_stack(2, 5, -10.5, 9.6, -9.5, 10.6)

# Lay the shunt across the bases
put(dev["rd"], 8.0, 9.6, LEFT, 90)
both_stack(1, 2, -8.43, 9.85, -8.13, 10.35)

# Take bp up on Metal2, bn on Metal3
rect(top, METAL[2], -10.5, 9.85, -10.0, Y_BP[1])
rect(top, METAL[2], 10.0, 9.85, 10.5, 12.7)
vias(top, 2, 10.0, 12.2, 10.5, 12.7)
rect(top, METAL[3], 10.0, 12.2, 10.5, Y_BN[1])
rect(top, METAL[3], XB - 0.5, Y_BN[0], 10.5, Y_BN[1])

# Run the emitter tracks out
X_BANK_VIA = (-28.3, -26.2)
rect(top, METAL[3], X_BANK_VIA[0], Y_E1[0], -XA + 1.5, Y_E1[1])
rect(top, METAL[3], XB - 1.5, Y_E2[0], -X_BANK_VIA[0], Y_E2[1])

# Place the neutralising capacitors over the pair
for side in (LEFT, RIGHT):
    put(dev["cn"], -12.0, 14.5, side)

# Bring each base up to its top plate
# Draw one TopVia1 by hand. kit.vias gives TopMetal1 only 0.1 um of enclosure, and this
# 1.64 um box needs 0.42 um.
both(METAL[6], -11.07, 10.98, -9.43, 15.0)
for x0, x1 in ((-11.07, -9.43), (9.43, 11.07)):
    rect(top, METAL[6], x0, 10.98, x1, 12.62)
    xc = (x0 + x1) / 2
    rect(top, kit.VIA[5], xc - 0.21, 11.59, xc + 0.21, 12.01)
both_stack(2, 5, -10.75, 11.3, -9.75, 12.3)

# Cross the bottom plates to the far output
both(METAL[5], -10.0, 18.1, -9.0, 20.0)
rect(top, METAL[3], -10.0, Y_OP[0], XB - 0.5, Y_OP[1])
rect(top, METAL[3], -10.0, Y_OP[0], -9.0, 20.0)
stack(top, 3, 5, -10.0, 19.2, -9.0, 20.0)
rect(top, METAL[2], 9.0, Y_ON[0], 10.0, 20.0)
stack(top, 2, 5, 9.0, 19.2, 10.0, 20.0)

# Place the tails against the pair ring
X_TAIL, Y_TAIL = -20.7, 9.7
tail = wired_mos("tail", dev["mt"], TAIL_FINGERS, 4.0, 0.88, 0.5, drain_vias=3)
for side in (LEFT, RIGHT):
    put(tail, X_TAIL, Y_TAIL, side, 90)

# Tap the drains, bring out the gates
vias(top, 2, X_TAIL - 2.85, Y_E1[0], X_TAIL - 1.15, Y_E1[1])
vias(top, 2, -X_TAIL + 1.15, Y_E2[0], -X_TAIL + 2.85, Y_E2[1])
both(METAL[1], -25.5, 21.26, X_TAIL - 4.2, 21.86)
both_stack(1, 3, -25.5, 21.26, -25.0, 21.86)

# Interleave the loads n p p n
Y_LOAD = 22.4
LOAD_X = (-3.275, -1.425)  # outer (outn) and inner (outp) segments
for x in LOAD_X:
    for side in (LEFT, RIGHT):
        put(dev["rl"], x, Y_LOAD, side)

# Drop the load outputs to their tracks
both_stack(1, 2, LOAD_X[0] + 0.02, Y_LOAD - 0.43, LOAD_X[0] + 0.98, Y_LOAD - 0.13)
both(METAL[2], LOAD_X[0] + 0.02, Y_ON[0], LOAD_X[0] + 0.98, Y_LOAD - 0.13)
both_stack(1, 3, LOAD_X[1] + 0.02, Y_LOAD - 0.43, LOAD_X[1] + 0.98, Y_LOAD - 0.13)
both(METAL[3], LOAD_X[1] + 0.02, Y_OP[0], LOAD_X[1] + 0.98, Y_LOAD - 0.13)

# Join the load tops
rect(top, METAL[1], LOAD_X[0] + 0.02, Y_LOAD + LOAD_L + 0.13, -LOAD_X[0] - 0.02, Y_LOAD + LOAD_L + 0.43)
stack(top, 1, 3, -0.5, Y_LOAD + LOAD_L + 0.13, 0.5, Y_LOAD + LOAD_L + 0.43)

# Flip the inductor npn, collector down
X_FOLD, Y_FOLD = -11.0, 27.0
for side in (LEFT, RIGHT):
    if side == LEFT:
        kit.place(top, fold_unit, X_FOLD, Y_FOLD, x_reflection=True)
    else:
        kit.place(top, fold_unit, -X_FOLD, Y_FOLD, rotation=math.pi)
    ring("fold", FOLD_RING, dx=side * -X_FOLD, dy=Y_FOLD)

# Tie its ring to the pair ring
both(METAL[1], -15.2, PAIR_RING[3] - 0.2, -14.6, Y_FOLD + FOLD_RING[1] + 0.2)

# Take collectors to the output tracks
stack(top, 1, 2, X_FOLD - 0.5, 25.25, X_FOLD + 0.5, 25.99)
rect(top, METAL[2], X_FOLD - 0.5, Y_ON[0], X_FOLD + 0.5, 25.99)
stack(top, 1, 3, -X_FOLD - 0.5, 25.25, -X_FOLD + 0.5, 25.99)
rect(top, METAL[3], -X_FOLD - 0.5, Y_OP[0], -X_FOLD + 0.5, 25.99)
rect(top, METAL[3], -XB + 0.5, Y_OP[0], -X_FOLD + 0.5, Y_OP[1])
both(METAL[1], X_FOLD - 0.5, 25.25, X_FOLD + 0.5, 25.99)
both(METAL[1], X_FOLD - 0.5, 28.02, X_FOLD + 0.5, 28.75)

# Place the output-to-base resistor
for side in (LEFT, RIGHT):
    put(dev["rf"], -5.6, 24.5, side)

# Wire it from the output to the base
both_stack(1, 2, -5.58, 24.09, -5.12, 24.35)
both(METAL[2], X_FOLD - 0.5, 24.0, -5.12, 24.4)
vias(top, 2, -X_FOLD - 0.5, 24.0, -X_FOLD + 0.5, 24.4)
both_stack(1, 2, -5.58, 24.5 + RF_L + 0.15, -5.12, 24.5 + RF_L + 0.41)
both(METAL[2], -5.6, 24.5 + RF_L + 0.15, -5.1, 28.75)
both(METAL[2], X_FOLD - 0.5, 28.25, -5.1, 28.75)
both_stack(1, 2, X_FOLD - 0.5, 28.02, X_FOLD + 0.5, 28.75)

# Run the emitter to its resistor
both_stack(2, 3, X_FOLD - 0.5, 26.6, X_FOLD + 0.5, 27.4)
both(METAL[3], X_FOLD - 0.5, 26.6, -2.75, 27.4)
both(METAL[3], -3.25, 26.6, -2.75, 33.17)
for side in (LEFT, RIGHT):
    put(dev["rem"], -3.5, 33.3, side)

# Join both resistors at the shared tail
both_stack(1, 3, -3.25, 32.87, -2.75, 33.17)
both_stack(1, 2, -3.48, 33.3 + REM_L + 0.13, -2.52, 33.3 + REM_L + 0.43)
both(METAL[2], -3.48, 35.43, -2.52, 33.3 + REM_L + 0.43)
both(METAL[2], -3.48, 35.43, -0.15, 35.73)

# Place the shared tail and its tap
fold_tail = wired_mos("fold_tail", dev["mf"], 2, 4.0, 0.88, 0.5, drain_vias=3)
kit.place(top, fold_tail, -1.03, 33.5)
kit.place(top, dev["fold_tail_tap"], -1.2, 31.5)
rect(top, METAL[1], -0.9, 32.1, 0.9, 32.7)
both(METAL[1], -6.7, 31.0, -0.9, 31.8)

# Take outputs and vcc to the top edge
Y_TOP = 51.5
stack(top, 2, 4, X_FOLD - 0.5, 23.0, X_FOLD + 0.5, 24.0)
stack(top, 3, 4, -X_FOLD - 0.5, 23.0, -X_FOLD + 0.5, 24.0)
both(METAL[4], X_FOLD - 0.5, 23.0, X_FOLD + 0.5, Y_TOP)
stack(top, 3, 4, -0.5, Y_LOAD + LOAD_L + 0.13, 0.5, Y_LOAD + LOAD_L + 0.43)
rect(top, METAL[4], -0.5, Y_LOAD + LOAD_L + 0.13, 0.5, Y_TOP)

# Set the bank grid, one unit cell
PITCH = 8.9
X_BANK, Y_BANK = -29.3, 1.0  # inner MIM edge, lowest MIM edge
GROUPS = {3: [(2, 0), (2, 1), (2, 2), (2, 3), (2, 4), (1, 0), (1, 1), (1, 2)],
          2: [(1, 3), (1, 4), (0, 3), (0, 4)], 1: [(0, 1), (0, 2)], 0: [(0, 0)]}
owner = {unit: k for k, units in GROUPS.items() for unit in units}


def unit_at(column, row):
    return X_BANK - column * PITCH - 7.0, Y_BANK + row * PITCH



# Place each side's array as the other's mirror
for (column, row), k in owner.items():
    x, y = unit_at(column, row)
    for side in (LEFT, RIGHT):
        put(dev["cu"], x, y, side)

    # join the bottom plates of one capacitor
    gap = (PITCH - 8.2) / 2
    grow = [gap if owner.get(near) == k else 0.0 for near in
            ((column + 1, row), (column - 1, row), (column, row - 1), (column, row + 1))]
    both(METAL[5], x - 0.6 - grow[0], y - 0.6 - grow[2], x + 7.6 + grow[1], y + 7.6 + grow[3])

# Tie the top plates to the emitter
for column in range(3):
    x, _ = unit_at(column, 0)
    both(METAL[6], x + 0.35, Y_BANK + 0.35, x + 6.65, Y_BANK + 4 * PITCH + 6.65)
both(METAL[6], unit_at(2, 0)[0] + 0.35, 15.4, X_BANK_VIA[1], 17.5)
both_stack(3, 6, X_BANK_VIA[0], 15.4, X_BANK_VIA[1], 17.5)

# Place the switches under their capacitors
SWITCH_AT = {0: (-35.9, 3.5), 1: (-35.9, 16.0), 2: (-44.7, 30.2), 3: (-54.0, 3.5)}
GATE_AT = {0: (-0.7, 3.0), 1: (0.3, 3.2), 2: (0.3, 3.2), 3: (0.3, 3.2)}
BUS = {3: 45.0, 2: 46.0, 1: 47.0, 0: 48.0, "vbn": 49.0}
for k, (x, y) in SWITCH_AT.items():
    block = switch_block(k)
    for side in (LEFT, RIGHT):
        put(block, x, y, side)
    gx, gy = x + GATE_AT[k][0], y + GATE_AT[k][1]
    both(METAL[3], gx, gy, gx + 0.5, BUS[k] + 0.5)
    both_stack(2, 3, gx, BUS[k], gx + 0.5, BUS[k] + 0.5)
    rect(top, METAL[2], gx, BUS[k], -gx, BUS[k] + 0.5)

# Run the tail bias up
both(METAL[3], -25.5, 21.26, -25.0, BUS["vbn"] + 0.5)
both_stack(2, 3, -25.5, BUS["vbn"], -25.0, BUS["vbn"] + 0.5)
rect(top, METAL[2], -25.5, BUS["vbn"], 25.5, BUS["vbn"] + 0.5)
rect(top, METAL[1], -0.25, 37.7, 0.25, 38.3)
stack(top, 1, 3, -0.25, 37.8, 0.25, 38.3)
rect(top, METAL[3], -0.25, 37.8, 0.25, BUS["vbn"] + 0.5)
vias(top, 2, -0.25, BUS["vbn"], 0.25, BUS["vbn"] + 0.5)

# Join the bank taps to the pair ring
Y_GND = (1.85, 2.35)
both(METAL[2], -54.0, Y_GND[0], -19.45, Y_GND[1])
for k in (0, 3):
    x, y = SWITCH_AT[k]
    both_stack(1, 2, x + 0.2, Y_GND[0], x + SWITCH_W[k] - 0.2, Y_GND[1])
both(METAL[2], -37.5, Y_GND[0], -37.0, 28.95)
both(METAL[1], -37.5, 14.3, -35.7, 14.7)
both_stack(1, 2, -37.5, 14.25, -37.0, 14.75)
both(METAL[1], -40.52, 28.5, -37.0, 28.9)
both_stack(1, 2, -37.5, 28.45, -37.0, 28.95)
both(METAL[2], -19.95, Y_GND[0], -19.45, 12.1)
both_stack(1, 2, -19.9, 11.6, -19.5, 12.1)

# Label the ports
kit.port(top, "inp", 6, -12.15, 0.0, -4.38, 1.64)
kit.port(top, "inn", 6, 4.38, 0.0, 12.15, 1.64)
both(METAL[6], -9.42, 0.0, -4.38, 3.5)
kit.port(top, "outn", 4, X_FOLD - 0.5, Y_TOP - 1.0, X_FOLD + 0.5, Y_TOP)
kit.port(top, "outp", 4, -X_FOLD - 0.5, Y_TOP - 1.0, -X_FOLD + 0.5, Y_TOP)
kit.port(top, "vcc", 4, -0.5, Y_TOP - 1.0, 0.5, Y_TOP)
for k in range(4):
    gx = SWITCH_AT[k][0] + GATE_AT[k][0]
    kit.port(top, f"b{k}", 2, gx, BUS[k], gx + 1.0, BUS[k] + 0.5)
kit.port(top, "vbn", 2, -25.5, BUS["vbn"], -24.5, BUS["vbn"] + 0.5)
kit.port(top, "vss", 2, -54.0, Y_GND[0], -53.0, Y_GND[1])

# Label vdd on a strip of its own, since no device here uses it
kit.port(top, "vdd", 2, -3.0, 50.3, 3.0, 50.8)

kit.write(top, "ctle")
