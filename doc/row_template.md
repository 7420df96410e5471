# Row template

Every Ovshift cell sits in one thick-oxide row on the site `ovs_hv`. The row is computed at run time by `ovgen` (src/template/row_template.cpp) from the rule table that the kit's KLayout DRC deck reads ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json) and from the track pitches of the kit's technology LEF. No rule number is written in the source. The values below were read from the table of the ihp-sg13g2 kit installed here and are the ones the generator prints into the layouts. If the kit changes a rule, the row changes with it and this note must be brought in line.

Rule names are the deck's (Act.b is the table key `Act_b`). All lengths are in um, and every result is snapped up to the 0.005 um grid.

## Site and tracks

| item | value | derivation |
|---|---|---|
| site width | 0.48 | Metal2 pitch of the technology LEF (vertical, offset 0) |
| row height | 7.56 | 18 Metal1 pitches of 0.42 (horizontal, offset 0) |
| column step | 0.24 | half a site; devices, contacts and Metal1 nodes sit on these columns |
| cell width | n x 0.48 | whole sites |

Metal1 is routed on a grid of nodes, one at every column and track. A wire is M1.a (0.16) wide, and so is the Metal1 over a contact across its track, because M1.c is 0. Along the track a contact gets the M1.c1 end caps, 0.08 + 0.05 on each side, so its Metal1 is 0.26 by 0.16. A signal pin gets one pad that holds the Metal1 of the kit's Via1: V1.a / 2 + V1.c1 (0.145) along the track and V1.a / 2 + V1.c (0.105) across it, so 0.29 by 0.21.

| pair of nodes of different nets | distance | rule |
|---|---|---|
| wires on neighbouring tracks | 0.42 - 0.16 = 0.26 | M1.b (0.18) kept |
| pin pads on neighbouring tracks | 0.42 - 0.21 = 0.21 | M1.b kept |
| pin pads two columns apart on one track | 0.48 - 0.29 = 0.19 | M1.b kept |
| wires on neighbouring columns of one track | 0.24 - 0.16 = 0.08 | M1.b broken, never used |

Nodes of one net that touch are drawn joined. Four of them at the corners of one square would leave a hole of 0.08 by 0.26 (M1.b), and drawn filled they would be wider than M1.e_w (0.30) and run beside a rail at 0.195, under M1.e (0.22), so the router never uses such a square. A pin pad next to a wire of its own net that turns at the next column would leave a notch of 0.24 - 0.145 - 0.08 = 0.015, under M1.b, so the router does not build it. A lone piece of Metal1 must meet M1.d (0.09 um2). Two wire nodes on neighbouring tracks give (0.42 + 0.16) x 0.16 = 0.093 and three along a track (0.48 + 0.16) x 0.16 = 0.102, so every node lies in such a run or beside a node that lies in a vertical one.

The router first looks for a routing whose nodes of different nets keep the distance of two 0.26 contacts, which leaves a free track between them. That try has far fewer routings to choose from, so it is fast where it succeeds, and neighbouring tracks are opened only where it is proven to fail. The track capacity of the placer counts one track for each net that crosses a column.

## Rails

VSS runs along the bottom edge and VDDH along the top edge, in Metal1, centred on the edge. Each cell draws 0.145 of it, half of M1.e_w (0.30) less one grid step, so the rail that two mirrored rows share is 0.29 wide and stays under the width at which M1.e widens the spacing. A wire on track 1 or 17 keeps 0.42 - 0.08 - 0.145 = 0.195 from the rail, so signals may use tracks 1 to 17. A pin pad there would keep only 0.17, so pin pads stay on tracks 2 to 16.

## Activ, contacts and poly

| item | value | derivation |
|---|---|---|
| contact reach | 0.15 | Cnt.a / 2 + Cnt.c (0.07), Activ beyond a contact column |
| first contact column from a side | 2 columns (0.48) | Activ at least Act.b / 2 (0.105) from the side, so abutting cells keep Act.b |
| unshared Activ columns apart | 3 columns | Act.b (0.21) between the two Activ edges |
| P+ beside N+ in one band | from pSD.d (0.18) or pSD.d1 (0.03) | P+ Activ, the pSD drawn round it, and the space to N+ |
| contact column to gate | 2 columns, more for a long gate | L / 2 + Cnt.f (0.11 for thick oxide) + Cnt.a / 2 from the contact column's centre to the gate's centre; 0.70 for a gate of 0.45, so 2 columns serve every gate up to 0.58 and a longer gate takes as many columns as it needs on both sides |
| series stack | 3 columns between the two gates | L / 2 + L / 2 + Gat.b1, for two thick-oxide gates of 0.45 (0.70) with no contact between |
| least Activ | 0.122 um2 | Act.d; a tie gets the fewest contact columns (0.48 apart) that meet it, unless its description gives a count, and a smaller device Activ is refused |
| hv gate length | at least 0.45 nMOS, 0.40 pMOS | Gat.a3, Gat.a4; a shorter gate, or a finger under Act.a (0.15), is refused before placement |
| hv gates apart | Gat.b1 (0.25) | unrelated thick-oxide gates |
| poly end cap | Gat.c (0.18) | past Activ |

Poly contacts keep Cnt.e (0.14) from Activ and Cnt.f (0.11) from diffusion contacts, and poly keeps Gat.d (0.07) from unrelated Activ. The router holds each of these with the Euclidean distance that the deck measures at corners.

## Wells and implants

The NWell edge height comes from the VDDL island that the down-converter needs (review item R2). The island must hold an hv pMOS of 0.30 with NW.c1 (0.62) on both sides, or its NWell tie with NW.e1 (0.62), so it is 0.62 + 0.30 + 0.62 = 1.54 tall. It keeps half of NW.b1 (0.90) from the VSS edge, so that two mirrored rows keep NW.b1 between their islands. Its Activ is centred on a Metal1 track, which moves it up from 0.90 to 0.91. The VDDH NWell then starts NW.b1 (1.80) above the island.

| item | from | to | derivation |
|---|---|---|---|
| VDDL island NWell | 0.91 | 2.45 | NW.b1 / 2, snapped to put the island's Activ centre on track 4 (1.68) |
| island Activ band | 1.53 | 1.83 | NW.c1 inside the island |
| nMOS band | 0.27 | 3.63 | Gat.b / 2 + Gat.c above the edge, NW.d1 (0.62) below the NWell; devices are aligned to the top |
| VDDH NWell | 4.25 | 7.625 | island top + NW.b1 (at least 4.24, R2), to NW.c1 above the pMOS band |
| pMOS band | 4.87 | 7.005 | NW.c1 inside the NWell, pSD.i1 (0.40) under the pSD top; devices are aligned to the bottom |
| pSD band | 4.47 | 7.405 | pSD.i1 round the thick-oxide pFET gates, and pSD.b / 2 (0.155) short of the VDDH edge |

The pSD band spans the width of every cell that has a pMOS in the pMOS band. It stops half of pSD.b short of the VDDH edge, because a mirrored row can meet it with a cell that has no pSD there, and two bands that touch only at a corner break pSD.a and pSD.b. Between the pSD band and the nMOS band there is more than pSD.j1 (0.40). A VDDH ntap has no room beside a pMOS in the same cell, so the generator refuses that combination.

The NWell reaches 0.29 past both side edges, which is what NW.c1 needs beyond the outermost pMOS Activ (0.33 from the side). Neighbouring NWells therefore merge. The island NWell is drawn from the first to the last Activ of the island, encloses its Activ by NW.c1 and keeps half of NW.b1 from each side edge. An nMOS whose Activ stays NW.d1 above the island NWell (NW.f1 for a substrate tie) may sit above it. A taller one must stand beside the island, outside its whole interval, with NW.c1 and NW.d1 between the two Activ, because an nMOS between two items of one island would stand in its NWell. The VSS contacts of an nMOS that stands above the island or the hole drop straight to the rail past the devices below, so no contact of another net below stands within one column of them.

ThickGateOx covers the whole cell and reaches 0.43 past every edge, half of TGO.e (0.86), so that abutting cells merge. A cell with thin-oxide devices has one hole in it, the thin region below.

## Thin region

Thin devices (sg13_lv_nmos and sg13_lv_pmos) stand in one ThickGateOx hole in the lower half (review item R3). The thin pMOS sits in a VDDL island with the island's own bands and enclosures, and the thin nMOS in PWell beside it, in a band of its own. The hole is as tall as the island, so any hv nMOS that may stand above the island may also stand above the hole.

| item | from | to | derivation |
|---|---|---|---|
| hole | 0.43 | 2.45 | the larger of the oxide reach of a neighbour (0.43) and TGO.f / 2 (0.43) above the VSS edge, to the island top |
| thin nMOS band | 0.77 | 2.11 | TGO.d (0.34) inside the hole, because a thin gate spans its Activ in y; devices are aligned to the top |
| island Activ band | 1.53 | 1.83 | as for hv devices, and TGO.d inside the hole |

In x the hole is drawn round the thin Activ, and round any tie that stands inside it, by TGO.b (0.27), and round their gates by TGO.d. It keeps 0.43 from each side edge, so the oxide that a neighbour reaches into the cell never falls into the hole, and two holes of abutted or mirrored cells keep 0.86 of oxide between them (TGO.f). It is at least TGO.e (0.86) wide, which any thin transistor exceeds.

| pair or margin | columns | derivation |
|---|---|---|
| thin Activ column from a side | 4 (0.96) | 0.43 + TGO.b + 0.15 = 0.85 |
| thin and hv Activ columns apart | 4 (0.96) | TGO.b + TGO.a (0.27) + 2 x 0.15 = 0.84, across the hole edge |
| thin nMOS and island Activ columns apart | 6 (1.44) | NW.c1 (0.62) + NW.d (0.31) + 2 x 0.15 = 1.23 |
| hv nMOS standing over the hole | Activ from 2.79 | the hole top plus TGO.c (0.34), so fingers up to 0.84 wide; a tie needs TGO.a only |

A tie may stand inside the hole, if its Activ keeps TGO.b from the hole top and bottom, or outside it with TGO.a. A thin and an hv gate never share a gate column, because the poly of that column would be as wide as the hv gate over the thin channel. A poly contact on a thin gate gets its own pad of Cnt.a / 2 + Cnt.d (0.15) each way, wider than the gate, and two such pads on neighbouring tracks would leave 0.12 between them, under Gat.b, so the router never puts them there.

The placer takes the hole as one interval in x with its own constraints, each named by its rule. Thin items stand inside it and hv items of the lower half outside it, unless they stand over it. The width bound counts the thin nMOS band as a region of its own and the whole lower half as one set. After the placement is solved the hole is shrunk to the thin Activ and gates, and the same rules are checked again on the hole that is drawn. A thin pMOS whose bulk is not VDDL, or a thin gate under Gat.a (0.13), is refused before placement.

## Pins

A signal pin is the pad described under Metal1, on an even column (x on the 0.48 Metal2 grid) and on a Metal1 track, so that the router of a block can land a Via1 on it from either layer. Every port is labelled on Metal1 (8/25) at its pad or rail in the top cell. The Metal1 piece under the pad carries the pin purpose (8/2) and is the pin's LEF port. Where a net crosses on Metal2, its other Metal1 pieces are obstructions, because a port is one connected piece of its layer.

## Metal2

Where Metal1 has no room, the router adds horizontal Metal2 wires on the Metal1 track grid, joined to Metal1 by Via1. Every value below is read from the deck's rule table, except M2.c1, which the table lacks and which `ovgen` reads from the output line of the kit's maximal deck (sg13g2_maximal.drc). A missing or garbled value is an error that names the rule.

| item | value | derivation |
|---|---|---|
| wire | 0.20 wide | the larger of Mn.a (0.20) and V1.a + 2 x Mn.c (0.20) |
| Metal2 over a Via1 | 0.29 along the track, 0.20 across | V1.a / 2 + M2.c1 (0.145) along, Mn.c (0.005) across |
| Metal1 under a Via1 | 0.29 by 0.21 | the pin pad: V1.a / 2 + V1.c1 along, V1.a / 2 + V1.c across |
| neighbouring tracks | 0.22 apart | 0.42 - 0.20, over Mn.b (0.21) |
| one track, different nets | wires 2 columns apart, Via1 pads 3 | 0.48 - 0.20 = 0.28; 0.48 - 0.29 = 0.19 is under Mn.b, 0.72 - 0.29 = 0.43 is not |
| one track, one net | joined wherever two pieces come within Mn.b | the deck measures space within a net too |
| Via1 to Via1 | 2 columns or 1 track apart | 0.24 - 0.19 = 0.05 is under V1.b (0.22); 0.29 and 0.23 are not |
| area | runs of at least 4 nodes | 3 x 0.24 x 0.20 + 0.20 x 0.20 = 0.184 meets Mn.d (0.144), 3 nodes give 0.136 |
| from the top and bottom edges | 0.355, tracks 2 to 16 | half the rail (0.145) plus Mn.b, because a power grid's via stack on a rail carries a Metal2 pad as wide as the rail |
| from a side edge | 0.105 | half of Mn.b, so that abutted and flipped neighbours keep Mn.b; a wire may reach column 1 (0.24 - 0.10 = 0.14), a Via1 no nearer than column 2 (0.24 - 0.145 = 0.095 is under 0.105) |
| from the VDDL pin | Mn.b | the pin closes Metal2 on its own column and the columns beside it from one track under its pad to track 10 |
| at a signal pad | Mn.b from a Via1 pad of 0.29 in either orientation, and from a wire 0.20 wide on the pad's column from two tracks under the pad to two tracks over it | so that a block router can land a Via1 on the pin and leave on Metal2 or by a Via2; no Via1 within V1.b of the pad |

Metal2 carries signals only, never VSS, VDDH or VDDL. The tracks beside a VKEEP wire, on both metals, and the Metal2 over a VKEEP wire on Metal1, hold VDDH or nothing, and so do the nearest columns that M1.b leaves to another net beside a vertical VKEEP run (review item M2). Beside a contact on VKEEP the Metal1 is fixed by the placement, so only the Metal2 over it and on the next tracks is held. Every internal Metal2 shape is an obstruction on Metal2 in the LEF.

The placer counts the Metal2 tracks of every column in its track capacity, 15 where no track is reserved, less those that a pin may close there. It gives the VDDL pin and each signal pin a column of its own, an even column over the island for VDDL and one within the router's box round the net's terminals for a signal, and takes the fewest tracks that the pin closes over the pad tracks it may use. At each column the most that one pin closes is taken off (review item M3).

## VDDL pin

A cell that lists VDDL among the `supplies` of its description takes VDDL on a Metal2 pin (review item R4). The router gives the VDDL net one Metal1 pad for a Via1 on an even column over the island, on a track of the island's contacts, as it does a signal pin, and keeps every signal pad off that column, so the column is the pin's own Metal2 track.

| item | value | derivation |
|---|---|---|
| pin width | 0.20 | the larger of Mn.a (0.20) and V1.a + 2 x Mn.c (0.19 + 0.01) |
| pin in y | from the Via1 pad (pad - 0.145) to 3.93 | the mid-height (3.78) plus half a Metal3 strap (Mn.a / 2) and the Via2 end cap Vn.c1 (0.05) |
| Via1 | 0.19 square | V1.a, at the centre of the Metal1 pad |
| edges | at least 0.355 from the top and bottom edges | half the rail plus Mn.b, as internal Metal2 |

A Metal3 strap at the mid-height lands on the pin in either orientation of the row, because the pin reaches 0.15 past the mid-height and a mirrored row maps it to 3.63 to 7.56 less the pad. A probe with a converter under a VDDH grid stripe showed the Metal2 pad of the grid's via stack on the rail touching the old full-height pin, a short that routing, the power-grid check and DRC all passed. The shorter pin also leaves the Metal2 tracks above track 10 free for internal wiring. The pin carries the Metal2 pin purpose (10/2) and a VDDL text on Metal2 (10/25) at mid-height in the top cell. Its LEF pin is USE POWER on Metal2, and the VDDL Metal1 under it is an obstruction. A supply that is not VDDH, VSS or VDDL, a listed supply that is not a port, a VDDL port left out of the supplies, and a VDDL supply in a cell without an island are all refused.

## Taps

Cells are tapless. `ovs_tap` holds an NWell tie to VDDH and a substrate tie to VSS. LU.a asks for every P+ Activ in NWell to lie within 20 of an NWell tie, and LU.b for every N+ Activ in the substrate to lie within 20 of a substrate tie. A block must therefore place an `ovs_tap` in every row so that no device is more than 20 from the nearest one, which means a tap pitch of at most 40 less the widest cell between two taps. VDDL islands tie their own NWell to VDDL inside the cell.

## Site LEF

`ovgen --site-lef` writes lef/ovs_hv.lef from the same template: class CORE, symmetry Y (rows are mirrored about the horizontal axis), 0.48 by 7.56.
