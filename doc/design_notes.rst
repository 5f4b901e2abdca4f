Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix that
went in. Figures name the corner and the kind of run (schematic unless stated).

CML tail current sources
------------------------

An npn13G2 tail under a two-level CML latch has no room at ss_cold. With vcc at 2.375 V and VBE near
0.95 V at 1.5 mA and -20 C, the clock pair's emitters sit at about 0.5 V, while a degenerated HBT
source needs a base above 0.95 V, a forward VBC near 0.5 V. Every CML tail is therefore an sg13_lv
nMOS (w = 4 um, l = 0.5 um per 250 uA) mirrored from the ``bias`` block. A latch test at ss_cold
showed 0.50 V across the tail, against the 0.35 V the mirror needs.
