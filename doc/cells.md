# Cells

All cells are drawn by `ovgen` on the `ovs_hv` site (0.48 x 7.56 um) from the schematic and description in cells/NAME/. The figures below are those that `ovgen` printed in the benchmark run of doc/generator.md at commit 207475a, with z3 4.13.3, seed 1 and the default count of 200,000,000 rlimit units for each cell. The rlimit count covers every placement and routing check of the cell, shortening and wiring included. It is a count of z3's resource units, so the same z3 gives the same layout and the same count on every machine.

| cell | function | devices | sites | width (um) | area (um2) | bound (sites) | least width | placement solves | rlimit used |
|---|---|---|---|---|---|---|---|---|---|
| ovs_inv_1 | hv inverter, Y = !A | nMOS 1.0/0.45, pMOS 2.0/0.45 | 4 | 1.92 | 14.52 | 4 | proven | 3 | 1,958,087 |
| ovs_tap | NWell tie to VDDH, substrate tie to VSS | ntap and ptap, 1.0 um each | 2 | 0.96 | 7.26 | 2 | proven | 3 | 313,804 |
| ovs_tie | tie-high HI and tie-low LO | four devices 0.6/0.45 | 6 | 2.88 | 21.77 | 6 | proven | 4 | 6,043,412 |
| ovs_keepbias | keeper bias VKEEP for LC2 converters | diode pMOS 0.3/4.0, off nMOS 20/0.45, pMOS capacitor 10/3.0 | 67 | 32.16 | 243.13 | 54 | proven | 13 | 95,462,034 |

Device sizes are W/L in um. The bound is the least width counted from the placement model's own margins and gaps, as described in doc/generator.md. Each cell of the first three keeps the width it had before the width search changed, and each of their widths equals its bound. Every library cell routes in Metal1 alone and keeps its width. With the Metal2 router, ovs_inv_1, ovs_tie and ovs_keepbias take other routings, because the wiring at the final width now starts by cutting each net back to a tree, and ovs_keepbias also keeps VDDH or nothing beside VKEEP. Their LEFs in lef/ changed with them; ovs_tap is unchanged. The polish of the routing in hand changed no library cell, because each has the count to shorten its placement, and their counts fell by at most 0.1%, because the wiring no longer reads its literals through z3's evaluator.

## ovs_inv_1

The pMOS is twice as wide as the nMOS. Y is the shared drain column on the left, A is a poly contact between the bands on the gate column, and the sources run to the rails.

## ovs_tap

The tap has no devices. Its ntap sits in the pMOS band on VDDH and its ptap in the nMOS band on VSS. Its LEF class is CORE WELLTAP, by which OpenROAD's tapcell and signoff know it. A block places one so that every device lies within 20 um of it (LU.a and LU.b), as set out in the row template note.

## ovs_tie

Each output gate has its own diode-connected device, so that no output depends on a state held only by leakage. A diode-connected nMOS holds the gate of the tie-high pMOS at VSS, and a diode-connected pMOS holds the gate of the tie-low nMOS at VDDH. A cross-coupled pair of two devices would be narrower, but it has a second state with both devices off, which only junction leakage resolves.

## ovs_keepbias

The keepers of every LC2 converter in a group mirror the diode-connected pMOS XMD. Its current is the off current of the 20 um nMOS XML, whose gate is on VSS, and the pMOS XMC decouples VKEEP to VDDH (doc/lc2.md, section Keeper bias). The long gates of XMD and XMC make the cell 32 um wide, so a block places an ovs_tap on each side of it to keep every device within 20 um of a tie. VKEEP is an analog level, and the Verilog model leaves it undriven.

