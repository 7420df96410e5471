# Generator

`ovgen` lays out one cell from its schematic and description. It reads the rule table of the kit's DRC deck, builds the row template, places the devices with one z3 model and routes Metal1 and GatPoly with another. Every z3 check runs on one thread with a fixed seed and a count of rlimit units, never a time, so the same z3 gives the same layout on every machine.

## Width search

The width is searched in sites. A lower bound is counted first, from the same side margins, pair gaps, shared Activ columns and stack pitches that the placement model adds (src/geometry). The pMOS band, the hv nMOS band and the thin nMOS band are each a region, and so is the lower half as a whole. Items of the lower half that may stand above a VDDL island or the ThickGateOx hole leave that region one at a time, the one with the most partners that it need not keep a gap to first, and an hv item before a thin or island item, until every two that stay keep a gap. In a region of n items the bound is the two side margins plus every span plus the gaps between neighbours, counted in two ways of which the larger is taken:
- for each item the least gap to any other item, less the largest of those gaps, because the last item has no neighbour to its right;
- the stack overlaps, plus the least gap of the region for every neighbouring pair beyond the stacks and beyond half of the free ends that another item could share, because sharing a column takes one end of each of the two items.

For a chain of inverters the second count holds, since each nMOS and pMOS can share only its rail end. No width under the bound is tried.

The first layout is sought at a roomy width, with every item on its own Activ plus two sites of slack, and the cell is widened one site at a time until it routes. A descent then bisects between the widest width known to fail and the layout in hand. Only a width that has no legal placement at all, before any unroutable placement is excluded, is proven to fail and raises the lower end of the proof. The exclusions rest on unsat cores that need not name every item whose geometry a routing constraint depends on (the poly pad width of a shared gate column, the stub rule beside another item's terminal, the box of a net whose terminals lie on several items), so a width whose placements were all excluded, or that keeps failing to route, raises only the lower end of the search. The report gives the width written, the bound, and the narrowest width that is not ruled out, and the width is proven least only where the last two meet.

At the final width the placement is shortened and the wiring after it, and the layout in hand is kept wherever either does not succeed.

## Counts

| count | value | what ends on it |
|---|---|---|
| whole cell | 200,000,000 rlimit units | every check of the cell; a check before the first layout that ends on it is an error and nothing is written |
| first layout | 60 placement solves, 8 unroutable placements a width | the search before the first layout; reaching the cap is an error |
| descent | 16 placement solves, 30,000,000 units for each placement or routing call | the descent, which then keeps the layout in hand and reports its width as not proven |
| trial placement | 2,000,000 units | shortening each placement of the search |
| final placement and wiring | 20,000,000 units each | shortening at the final width |

Each call of the placer or router is given the smaller of its own count and what is left of the cell's, and every check inside the call, shortening and wiring included, draws on that one count.

## Placement

Each placement starts from a guess in schematic order, where each item abuts, shares with or stacks on the last one of its half of the row, a transistor moves under a gate of its own gate net in the other half, and gates of the two halves share a column or keep Gat.b1 apart. The guess is checked under assumptions. Where it fails, the latest item that the unsat core names is moved one column further and the guess is tried again, up to four times as many guesses as there are items, before the model is checked alone. Wire length is then shortened within the count of the trial placement.

Thin devices stand in one ThickGateOx hole, which the model holds as an interval in x (two integers in nm). Each thin item keeps TGO.b from its edges with its Activ and TGO.d with its gates, each hv item of the lower half that cannot stand above the hole keeps TGO.a and TGO.c outside it, a tie takes either side, and the hole keeps its distance from the sides and TGO.e of width. A thin and an hv gate never share a column. The VDDL island is held as an interval of columns in the same way, and every lower-half item that may not stand above it keeps its gap outside that interval. The hole that is drawn is the one found, shrunk to the thin Activ and gates, and the rules of the hole and the island are checked again on the placement before the layout is written (doc/row_template.md, section Thin region).

Two transistors joined by a net that touches only their two diffusions, with equal finger widths and the same oxide, form a series stack. They share one Activ with no contact on the inner node, and their gates are L / 2 + L / 2 + Gat.b1 apart, which is 3 columns for two gates of 0.45 um against 4 with a contact.

## Routing

Metal1 is drawn at M1.a between contact end caps and pin pads, as set out in the row template note. Connectivity is added in rounds of cuts around each piece of a net that lacks a terminal, its pin pad or, for a pad that stands apart, the terminals. Before the rounds start, every net must hold a Metal1 node in each column between its outermost terminals and a node on each track between them, since poly runs only along gate columns. Three rules keep the rounds few:
- each signal net stays within two sites of the columns of its terminals;
- each rail contact column runs straight to its rail;
- a first, spread try keeps a free track between different nets.

Four nodes of one net at the corners of a square are forbidden. The model asks only that the terminals of each net be joined, so a piece of a net that joins none of them is dropped from the routing before the layout is drawn. A VDDL pad for the Via1 under the Metal2 pin is placed like a signal pin pad, and no signal pad may share its column.

The spread try has few routings to choose from and is fast where one exists. It takes at most half of the call's count, and neighbouring tracks are opened only where it is proven to fail or ends on its half. The first two rules hold in both tries, so a routing outside them is never sought. An unroutable placement names the items in the unsat core of the open try, and that part of the placement is excluded at that width.

## Benchmark

`make bench` generates each case of tests/cases/bench, the case cells island_pmos and thin_input, and every library cell, with the default counts, one at a time, and prints the table below. The time is wall time on this machine and is given only as a guide.

| case | devices | sites | bound | proven least | rlimit units | time (s) |
|---|---|---|---|---|---|---|
| chain_2 | 4 | 6 | 6 | yes | 8,364,106 | 2.1 |
| chain_4 | 8 | 12 | 12 | yes | 30,631,840 | 9.5 |
| chain_8 | 16 | 23 | 23 | yes | 80,175,896 | 45.8 |
| chain_16 | 32 | 45 | 45 | yes | 136,219,624 | 87.8 |
| dcvs | 8 | 12 | 12 | yes | 51,842,681 | 17.0 |
| lc2_nets |  | error |  |  |  | "ovgen: routing of lc2_nets ended without a verdict within its resource limit of 19128436 rlimit units and 4000 connectivity rounds (max. resource limit exceeded)" |
| island_pmos | 2 | 12 | 12 | yes | 26,013,759 | 9.2 |
| thin_input | 4 | 21 | 16 | yes | 59,438,224 | 18.0 |
| ovs_inv_1 | 2 | 4 | 4 | yes | 2,166,693 | 0.5 |
| ovs_tap | 0 | 2 | 2 | yes | 325,807 | 0.1 |
| ovs_tie | 4 | 6 | 6 | yes | 7,205,239 | 2.2 |
| ovs_keepbias | 3 | 67 | 54 | yes | 78,347,341 | 39.5 |

Run: `make bench` on 2026-12-22 at commit 24517be, z3 4.13.3, seed 1, one ovgen at a time on two cores of the 8-core development machine while other jobs ran on the rest. The lc2_nets row quotes the first line of its error. The ovs_keepbias row comes from `make bench` on 2026-12-23 with the long-gate change of the commit that adds that cell, in which every other row gave exactly the sites, bound and rlimit units above.

Against the run at 6be8dd7, every width is the same or narrower. The router's ban on squares of one net (review item V2) moves the counts: DCVS takes 31% fewer units, the chains of 8 and 16 take 7% and 8% more, and ovs_inv_1 and ovs_tie take other routings, with some pin pads on other tracks. At commit 1255830, before that ban, the hv-only cases gave exactly the counts of 6be8dd7.

The targets of the generator are that the chain of 16, the DCVS-shaped case and the 30-device case each lay out within the count, at most one site over their bound or proven least. The chain of 16 and the DCVS-shaped case meet them at their bound. The 30-device case, now with its thin input inverter on VDDL, does not lay out. Its first width is 65 sites, against 51 with an hv input inverter, because the island and the hole add their margins and gaps to the lower half. A run of the same commit with `--trace` shows six placements tried at 65 sites, each unroutable, until a routing check ended on its count. Its long nets (n1, n2, D1 and D2) must cross the cell in the three tracks between the bands, because the rail drops close the tracks under the devices. This miss stands in signoff/pending.

ovs_keepbias lays out 13 sites over its bound, and that width is proven least. Its diode has a gate of 4.0 um and its capacitor gates of 3.0 um, and a contact column then stands as many columns from a gate as Cnt.f needs (doc/row_template.md). The bound does not count that a gate of the other half must share a column with such a long gate or keep its half-length and Gat.b1 from it, so the wide off nMOS must stand beside the pMOS devices. In that cell the shortening of wire length spends its count of 20,000,000 units on VSS, the first net, and VDDH and VKEEP keep their first routing, with 33 fF of wiring.

island_pmos lays out at its bound. thin_input lays out 5 sites over its bound, and that width is proven least. The bound counts the lower half as a set of items that keep pair gaps, but not that a VDDL island keeps half of NW.b1 from both cell sides whichever item stands next to the side, nor that the hole takes every thin item into one interval.
