# Generator

`ovgen` lays out one cell from its schematic and description. It reads the rule table of the kit's DRC deck, builds the row template, places the devices with one z3 model and routes Metal1 and GatPoly, and Metal2 where Metal1 has no room, with another. Every z3 check runs on one thread with a fixed seed and a count of rlimit units, never a time, so the same z3 gives the same layout on every machine.

## Width search

The width is searched in sites. A lower bound is counted first, from the same side margins, pair gaps, shared Activ columns and stack pitches that the placement model adds (src/geometry). The pMOS band, the hv nMOS band and the thin nMOS band are each a region, and so is the lower half as a whole. Items of the lower half that may stand above a VDDL island or the ThickGateOx hole leave that region one at a time, the one with the most partners that it need not keep a gap to first, and an hv item before a thin or island item, until every two that stay keep a gap. In a region of n items the bound is the two side margins plus every span plus the gaps between neighbours, counted in two ways of which the larger is taken:
- for each item the least gap to any other item, less the largest of those gaps, because the last item has no neighbour to its right;
- the stack overlaps, plus the least gap of the region for every neighbouring pair beyond the stacks and beyond half of the free ends that another item could share, because sharing a column takes one end of each of the two items.

For a chain of inverters the second count holds, since each nMOS and pMOS can share only its rail end. No width under the bound is tried.

The first layout is sought at a roomy width, with every item on its own Activ plus two sites of slack, and the cell is widened one site at a time until it routes. A descent then bisects between the widest width known to fail and the layout in hand. Only a width that has no legal placement at all, before any unroutable placement is excluded, is proven to fail and raises the lower end of the proof. The exclusions rest on unsat cores that need not name every item whose geometry a routing constraint depends on (the poly pad width of a shared gate column, the stub rule beside another item's terminal, the box of a net whose terminals lie on several items), so a width whose placements were all excluded, or that keeps failing to route, raises only the lower end of the search. The report gives the width written, the bound, and the narrowest width that is not ruled out, and the width is proven least only where the last two meet.

At the final width the placement is shortened and routed again, and its wiring is shortened. This is tried only where what is left of the count covers what the routing in hand spent, because a second routing of the same width costs about as much. Where it is not tried, or the shortened placement does not route, the routing in hand is taken as the first routing of a new routing model. Every literal is held at its value there for one check, and its wiring is then pruned and shortened on what is left. Where that check ends on its count too, the routing stays as the search found it. The report says whether the placement was shortened and whether the wiring reached its least, was cut on its count or was kept as found.

## Counts

| count | value | what ends on it |
|---|---|---|
| whole cell | 200,000,000 rlimit units | every check of the cell; a check before the first layout that ends on it is an error and nothing is written |
| first layout | 60 placement solves, 8 unroutable placements a width | the search before the first layout; reaching the cap is an error |
| descent | 16 placement solves, 60,000,000 units for each placement or routing call | the descent, which then keeps the layout in hand and reports its width as not proven |
| trial placement | 2,000,000 units | shortening each placement of the search |
| final placement and wiring | 20,000,000 units each | shortening at the final width |

Each call of the placer or router is given the smaller of its own count and what is left of the cell's, and every check inside the call, shortening and wiring included, draws on that one count. Reading a solution through z3's evaluator and taking a bound out of the solver spend units too. The wiring therefore reads its own literals without the evaluator and stops before any such step once its count is spent, so the whole cell keeps to its total.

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

### Metal2

Each placement is routed in Metal1 and poly alone first, on the whole count of the call. Only where that model is proven unroutable is the placement routed again with Metal2 and Via1 added, on what is left of the count, so a cell that routes in Metal1 keeps a Metal1 routing and its count is the same as before. A Metal1 routing that ends on its count is not tried on Metal2. The Metal2 model adds horizontal Metal2 nodes on the signal nets, a Via1 literal at each node that may hold one, and the rules of doc/row_template.md, section Metal2. A net then holds a node of either metal in each column between its outermost terminals. The VDDL pad stands over the island on a track of its contacts, and the pin above it, like the access of each signal pad, closes the Metal2 near it.

A first routing on two metals holds loops and long runs of Metal2 that no constraint asks for. At the final width each net is first cut back to a least spanning tree of what it holds, with Metal2 and Via1 dearest, less every end that is no terminal. The cut net is taken where the model accepts it with every other literal held, and otherwise the net may keep any part of the tree and of what it held within two nodes of it. The wiring then rips up one net at a time, those with the most Metal2 first, and descends on the count of its Metal2 nodes and Via1 before the weighted count of its other nodes, by bisection where Metal2 is in the model. Last, a run of Metal2 whose net stays joined without it is removed with its Via1, which takes metal away and breaks no rule.

The descent takes 60,000,000 units for each placement or routing call. At 30,000,000, a Metal2 routing of dcvs_thin at 27 sites ended on its count after Metal1 alone had been proven unroutable, and the cell stayed at 34 sites. At 60,000,000 it lays out at 26 sites, proven least.

### Tries

The spread try has few routings to choose from and is fast where one exists. It takes at most half of the call's count, and neighbouring tracks are opened only where it is proven to fail or ends on its half. The first two rules hold in both tries, so a routing outside them is never sought. An unroutable placement names the items in the unsat core of the open try, and that part of the placement is excluded at that width.

## Benchmark

`make bench` generates each case of tests/cases/bench in both its sizings (NAME and NAME_resized, the same netlist with at least one device class 1.5 times or more apart), the case cells island_pmos, thin_input and dcvs_thin, and every library cell, with the default counts, one at a time, and prints the table below. The time is wall time on this machine and is given only as a guide.

| case | devices | sites | bound | proven least | rlimit units | time (s) |
|---|---|---|---|---|---|---|
| chain_2 | 4 | 6 | 6 | yes | 7,704,353 | 2.0 |
| chain_2_resized | 4 | 6 | 6 | yes | 7,273,707 | 2.1 |
| chain_4 | 8 | 12 | 12 | yes | 31,282,595 | 13.2 |
| chain_4_resized | 8 | 12 | 12 | yes | 18,886,007 | 7.5 |
| chain_8 | 16 | 23 | 23 | yes | 80,611,097 | 42.4 |
| chain_8_resized | 16 | 23 | 23 | yes | 74,874,323 | 52.8 |
| chain_16 | 32 | 45 | 45 | yes | 138,699,687 | 107.6 |
| chain_16_resized | 32 | 45 | 45 | yes | 125,101,527 | 79.5 |
| dcvs | 8 | 12 | 12 | yes | 53,508,824 | 20.5 |
| dcvs_resized | 8 | 12 | 12 | yes | 77,624,357 | 26.0 |
| lc2_nets |  | error |  |  |  | "ovgen: routing of lc2_nets ended without a verdict within its resource limit of 148153800 rlimit units and 4000 connectivity rounds (sat.canceled)" |
| lc2_nets_resized |  | error |  |  |  | "ovgen: routing of lc2_nets_resized ended without a verdict within its resource limit of 161231526 rlimit units and 4000 connectivity rounds (sat.canceled)" |
| lc2_mended |  | error |  |  |  | "ovgen: routing of lc2_mended ended without a verdict within its resource limit of 106951291 rlimit units and 4000 connectivity rounds (max. resource limit exceeded)" |
| lc2_mended_resized |  | error |  |  |  | "ovgen: routing of lc2_mended_resized ended without a verdict within its resource limit of 38669818 rlimit units and 4000 connectivity rounds (max. resource limit exceeded)" |
| island_pmos | 2 | 12 | 12 | yes | 11,866,340 | 4.7 |
| thin_input | 4 | 21 | 16 | yes | 52,611,331 | 20.1 |
| dcvs_thin | 8 | 26 | 21 | yes | 200,000,000 | 77.3 |
| ovs_inv_1 | 2 | 4 | 4 | yes | 1,958,087 | 0.7 |
| ovs_tap | 0 | 2 | 2 | yes | 313,804 | 0.2 |
| ovs_tie | 4 | 6 | 6 | yes | 6,043,412 | 1.4 |
| ovs_keepbias | 3 | 67 | 54 | yes | 95,462,034 | 45.0 |

Run: `scripts/bench` with the default counts at commit 207475a, z3 4.13.3, seed 1, on the 8-core development machine in three lists run side by side, each pinned to two cores with taskset and each running one ovgen at a time. The lc2 rows quote the first line of their errors.

The targets of the generator are that every case lays out within its count of 200,000,000 rlimit units, with each width against its bound. Every chain and dcvs case lays out at its bound in both sizings. dcvs_resized, with pull-downs of 3.0 um and a cross-coupled pair of 0.5 um, did not lay out from 17 to 20 sites on Metal1 alone (measured at 5eedcd9). Metal1 alone is now proven unroutable at each width tried, and it lays out on Metal2 at its bound of 12 sites. dcvs_thin lays out on Metal2 at 26 sites, 5 over its bound, and that width is proven least, because no narrower width has a legal placement. It spends 178 million units on the search, so what is left does not cover a second routing (38 million units at 26 sites). Its routing in hand is therefore polished: the check that holds it takes 8.4 million units and the pruning and descent the remaining 13.5 million (measured in a traced run of the same build), which leaves 28 Via1 and 13 Metal2 runs where the routing as found kept 34 and 15. Every other case shortened its placement at the final width. The wiring of chain_4, chain_8, chain_16 (both sizings), thin_input and ovs_keepbias ended on its count of 20,000,000 units, and the others reached their least wiring. island_pmos, thin_input and every library cell route in Metal1 alone, at the widths they had before, but ovs_inv_1, ovs_tie and ovs_keepbias take other routings (doc/cells.md).

The four LC2-size cases do not lay out. In a traced run of lc2_nets, Metal1 alone was proven unroutable at the first placement, at 65 sites, after two rounds, and the first check of the Metal2 model, about 900,000 constraints, ended on its count before one round of connectivity. The mended shape (46 devices) starts at 87 sites, over the 80 of the default site limit, so its descriptions raise that limit to 120. These misses stand in signoff/pending with the values above.

ovs_keepbias lays out 13 sites over its bound, and that width is proven least. Its diode has a gate of 4.0 um and its capacitor gates of 3.0 um, and a contact column then stands as many columns from a gate as Cnt.f needs (doc/row_template.md). The bound does not count that a gate of the other half must share a column with such a long gate or keep its half-length and Gat.b1 from it, so the wide off nMOS must stand beside the pMOS devices. Its VKEEP wires now keep VDDH or nothing on the tracks beside them.

island_pmos lays out at its bound. thin_input lays out 5 sites over its bound, and that width is proven least. The bound counts the lower half as a set of items that keep pair gaps, but not that a VDDL island keeps half of NW.b1 from both cell sides whichever item stands next to the side, nor that the hole takes every thin item into one interval.

## Earlier runs

At commit b466aa7, before the polish of the routing in hand, every case gave the same width. dcvs_thin routed its shortened placement until the count ran out and kept the routing of the search as found, with 34 Via1. The other counts were at most 0.2% above those of the table, because reading a solution during the wiring was counted then.

At commit 24517be, before Metal2, the same cases of the first sizing gave the same widths, and dcvs gave 51,842,681 units, chain_8 80,175,896 and chain_16 136,219,624, ovs_inv_1 2,166,693 and ovs_tie 7,205,239.
