Design review
=============

The plan was reviewed once before design work began (items R1 to R8), and a second review of the plan and the specification added five cases (S1 to S5). Both were done by reading, with no simulation. The change of the generator to a width search from a counted bound was reviewed in the plan (G1 to G5), and the built change was read once more by a reviewer who had no part in it, given the issue, the plan and the diff (G6 to G14). That reviewer also ran one small z3 program to learn that a solver's rlimit applies to each check apart. The thin region and the VDDL pin were built with the case cells' own checks (C1 to C5) and then reviewed in the same way (V1 to V6). The LC2 and keeper-bias schematics, their benches and rows, and the keeper bias set by an off nMOS in place of the plan's diode chain, were read once by a reviewer who had no part in them, given the issue, the plan and the change, who ran ngspice on its own cases (L1 to L7). A later session's simulations, not run again, added L8. The plan's review of the Metal2 router and the stranded-node mend added M1 to M5. The built router was read and run once by a reviewer who had no part in it, given the issue, the plan and the diff (W rows), and the built mend was read and simulated once in the same way (N rows). Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and that part has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - The keeper beats the pull-down at VDDH 3.6 V with a slow nMOS and a low VDDL, a point that no corner of the table combines.
     - high
     - Keeper-margin and lowest-VDDL rows at vdd 3.0 and 3.6 V and at -40 and 125 C, at tt and ss, from the first release. The claim is the highest result.
     - ``signoff run``: spec rows lc2_keep_over_off, lc2_on_over_keep and lc2_lowest_vddl with their ``at`` lists, held on the schematic until the layout exists (items ROW/schematic pass on the mended circuit; least keeper over off current 12.8, least on over opposing current 13.9, highest lowest VDDL 0.491 V against 0.50 V). The twelve points of doc/lc2.md, section Keeper margin and lowest VDDL (``benches/lc2_compare.py margins`` on the mended schematic). The layout rows stay pending.
   * - R2
     - ovs_lsdn_1 could not be drawn, because a mid-height NWell edge left no room for a VDDL island holding an hv pMOS of 0.30 um.
     - high
     - The NWell edge is 4.25 um above VSS (at least 4.24), derived in the row template note from NW.b1, NW.c1 and NW.e1.
     - ctest island_pmos places an hv pMOS of 0.30 um and its VDDL tie in a VDDL island, and ctest signoff_cases runs drc, abutment, lvs, pex and lef on that case cell, alone and abutted with the library cells (signoff/cases.toml). drc and abutment on ovs_lsdn_1 are not built yet.
   * - R3
     - The thin nMOS of the LC2 input inverter had no legal region and would extract as an hv device.
     - medium
     - A thin region, a ThickGateOx hole holding the VDDL island and a PWell strip, with TGO.e, TGO.b, TGO.d and NW.d, and TGO.a, TGO.c and TGO.f for the hv devices and the oxide round it (doc/row_template.md).
     - ctest signoff_cases: drc, abutment, lvs, pex and lef on the case cell thin_input, whose thin devices extract as sg13_lv_nmos and sg13_lv_pmos; ctest thin_region (the hole at each rule distance and one grid step inside it). drc and lvs on ovs_lc2_1 come with that cell.
   * - R4
     - VDDL stays open in a routed block, because OpenROAD routes no power net and pdngen does not reach an inner Metal2 pin.
     - medium
     - An own block step draws a Metal3 VDDL strap at each row's mid-height and a Via2 on each pin; the VDDL pin spans mid-height in both orientations.
     - The pin: ctest vddl_pin_thin_input reads the pin back from the GDS and checks that it spans mid-height as drawn and mirrored and keeps half of Mn.b from each edge; ctest signoff_cases runs lef and abutment (flipped rows) on thin_input and island_pmos. The strap step and the routed check come with the block (pending row plan:block:bank).
   * - R5
     - The planted turn-off cut could not be caught, because its bench probed inner nets that a layout fault hides.
     - medium
     - The turn-off row judges at the ports only, with the patch tying the arm gates to VSS.
     - ``benches/lc2_turnoff.py`` and spec rows lc2_turn_off_delay (max 180 ns) and lc2_turn_off_charge (max 0.5 pC), held on the schematic (greatest 122 ns and 0.34 pC at tt). tests/faults/cut_turn_off.patch ties the gates of XMA1 and XMB1 to VSS, and the faults check of ``signoff run`` requires lc2_turn_off_delay to fail (400 ns at tt and at ss, 125 C in the study, doc/lc2.md, section Turn-off). The charge row does not catch the cut (pending row plan:study:lc2_turn_off_charge_cut). ctest lc2_turnoff_selftest and lc2_turnoff_check.
   * - R6
     - The re-route loop had no bound, and a solve that hit its resource limit could be read as unroutable.
     - medium
     - A track-capacity bound in placement, exclusion by the unsat core of the routing, widening after a fixed count of failures, a capped count of re-solves, and unknown or cap reached as errors with no layout written. Connectivity is added to the routing model in rounds of cuts, so an unroutable placement is proved quickly and a count caps the rounds.
     - ctest cases: three inverters with one free track, and a too-small rlimit that fails and writes nothing.
   * - R7
     - Dropping M1.b from the model changes nothing, because the track grid already keeps it, so a planted fault on it would not be caught.
     - low
     - The planted patch drops the side margin of half of Act.b, which binds the width of every cell.
     - ctest comparison of the layouts with and without the patch, and the faults check of ``signoff run`` (drc on the regenerated cells).
   * - R8
     - ``bias`` named only VDDL, so VDDH got no supply and VKEEP was driven as a logic input.
     - low
     - Every cell names all its supplies in ``bias``. The row cells have ``bias = {VDDH = "vdd"}``, and ovs_lc2_1 has ``bias = {VDDH = "vdd", VDDL = "vddl", VKEEP = "open"}`` with a fixture that places ovs_keepbias on VKEEP.
     - ``signoff run`` logic check on ovs_inv_1 and ovs_tie (CI). The logic check of ovs_lc2_1 with its fixture needs its layout (pending row ``ovshift:logic:ovs_lc2_1/*``). The LC2 spec benches place ovs_keepbias on VKEEP themselves (benches/lc2.py).
   * - S1
     - LC2 can stick with n1 and n2 both low after VDDH ramps with A high, or after a short low pulse on A, because D2 is the inverse of D1 and not of n2. VDDH current then flows until A next falls while Y looks right.
     - high
     - D2 must come from n2 through its own delay chain. A row must limit the settled VDDH current after a VDDH ramp with A high and after short low pulses on A swept in width.
     - D2 comes from n2 through its own chain, and no run left n1 and n2 both low. The case in its other form, a rising node disarmed in mid-rail, is mended by the restore paths (see L1). ``benches/lc2_settle.py`` and spec rows lc2_settled_current and lc2_settled_output (tt, 10 us) and lc2_settled_current_cold and lc2_settled_output_cold (ss, -40 C, 1 ms), at 3.0 and 3.6 V, held on the schematic: greatest 0.29 nA and 4.0 pA. The whole sweep of the requirement passes at the four points, and the original circuit fails 9 to 11 of its 20 cases (doc/lc2.md, section Settled current). ctest lc2_settle_selftest, lc2_settle_hand, lc2_settle_original and lc2_settle_mended. The rows on the extracted netlist come with the layout (pending row plan:review5:case1).
   * - S2
     - The shared VKEEP net is never tested with its group. About 0.1 V of coupling from a 3.3 V neighbour uses up one decade of keeper margin.
     - high
     - The keeper-margin and lowest-VDDL rows must run with the stated group, the longest allowed VKEEP wire and switching 3.3 V neighbours. VKEEP is shielded or its length limited in the block to match.
     - ``benches/lc2_group.py`` (doc/lc2.md, section Keeper bias and group): beside switching 3.3 V signals no length passes, and with a VDDH track on each side 2000 um with 8 converters keeps the margins within 10% of the undisturbed ones at ss and ff, 125 C (at ff the undisturbed on over keeper already fails). We state 8 converters and 2000 um with VDDH shields. The run at ss, -40 C gave no result, and the spec rows run with one converter (pending row plan:review5:case2).
   * - S3
     - Keeper hold is never simulated with a fast nMOS at 125 C, where the pull-down leaks most.
     - medium
     - Keeper-margin rows at fs and ff, 125 C, VDDH 3.0 and 3.6 V, from the first release, with a long hold and A at a stated maximum low level.
     - ``benches/lc2_compare.py margins`` and ``hold`` at fs and ff, 125 C, 3.0 and 3.6 V, with A at its stated maximum low level of 0.12 V (doc/lc2.md, sections Keeper margin and Keeper hold): keeper over off current at least 39.5 on the mended circuit, every node within 2 mV of VDDH over holds of 200 us and longer. The spec rows run at tt and ss only, because fs and ff are corners of the next release (pending row plan:review5:case3).
   * - S4
     - Liberty has no minimum pulse width, so timing analysis accepts pulses on A shorter than the LC2 re-arm time.
     - medium
     - Measure the shortest high and low pulses on A that keep the Liberty delay at each corner, and write them as min_pulse_width in Liberty and $width in Verilog.
     - ``benches/lc2_timing.py rearm`` gives 0.91 and 1.73 ns at tt and 2.44 and 2.91 ns at ss, 125 C on the mended circuit (doc/lc2.md, section Timing). The Liberty and Verilog attributes come with the characterisation (pending row plan:review5:case4).
   * - S5
     - The Liberty rule gives every converter input VDDL as its related power pin, which is wrong for A of ovs_lsdn_1 and EN of ovs_lc2iso_1.
     - medium
     - Each pin takes its related power pin and input range from its own domain in the cell description, and the generated Liberty is tested for both pins.
     - Not built yet (pending row plan:review5:case5). The case held for the plan as written.
   * - G1
     - The counted bound hid the planted spacing fault. With the side margin dropped in the model but the bound counted apart, ovs_inv_1 stayed at its width and only some starts broke NW.c1.
     - high
     - The bound is counted from the same side margin (edge_units) and pair spacing (pair_spacing) that the placement model adds, and the planted patch now changes edge_units, so both narrow.
     - ctest fault_drop_activ_spacing requires a library cell narrower under the patch (ovs_inv_1 from 4 to 3 sites, ovs_tap from 2 to 1); the faults check of ``signoff run``.
   * - G2
     - The search had to prove every width under the answer infeasible with no layout in hand, and each solve minimised wire length to the end.
     - high
     - The first layout is sought at a roomy width and a bisection descends to the bound. Trial placements are shortened only within a small count, and wire length is shortened in full only at the final width. The bound counts the lower half as one region.
     - ctest search (descent from 6 to 4 sites for ovs_inv_1, and no descent with no slack); the benchmark table in doc/generator.md.
   * - G3
     - The budgets summed to 56 minutes, and a count for each check let one cell spend billions of units.
     - medium
     - One count of 200,000,000 rlimit units for each cell, a count for each descent call, and the stage times in each closing note.
     - ctest rlimit_no_output and search (a count of 1,000 units fails and writes nothing); the rlimit column of the benchmark.
   * - G4
     - Reaching the cap of re-solves threw away the layout in hand.
     - medium
     - The descent has its own allowance of solves and count, and spending either keeps the layout and reports the width as not proven.
     - ctest search (a descent count of 1,000 units and an allowance of 0 solves each keep 6 sites for ovs_inv_1, not proven, from 4).
   * - G5
     - The turn-off fault was planned after ovs_lc2_1 entered CI.
     - medium
     - The turn-off row and its fault come with ovs_lc2_1.
     - Built with the schematic of ovs_lc2_1, before its layout: the [[fault]] entry for tests/faults/cut_turn_off.patch names spec:lc2_turn_off_delay, which the schematic item fails under the patch (see R5).
   * - G6
     - The cell's count could be overrun: a failed guess check was followed by a check with the full count, and shortening and wiring took their own counts on top, so a cell could end near 210,000,000 units.
     - medium
     - Every check inside one call of the placer or router draws on the call's count, and generate gives each call at most what is left of the cell's.
     - ctest search (ovs_inv_1 on half the count of its default run lays out within that count).
   * - G7
     - A width could be reported as proven least when it was not. Unsat cores need not name every item whose geometry a routing constraint rests on (the poly pad width of a gate column shared by two items, the stub rule beside another item's terminal, and, in the built change, the box that keeps a net near all of its terminals), so an exclusion could remove routable placements, and a width whose placements were all excluded counted as proven infeasible.
     - medium
     - Only a width with no legal placement before any exclusion is proven to fail. A width whose placements were excluded raises only the lower end of the search. The exclusions stay as they are, so an overly broad one can cost width but no longer a false claim.
     - Read in src/ovgen/generate.cpp; no test plants an overly broad core.
   * - G8
     - doc/generator.md named a benchmark run but held no table.
     - medium
     - The table is from one ``make bench`` run on the final commit, named under it.
     - doc/generator.md.
   * - G9
     - The wire tests only called the spacing predicate, so deleting the Metal1 spacing of the router left them green.
     - medium
     - A routing test of two contacts of different nets: on neighbouring tracks they route, one column apart on one track they are refused with both items in the cause.
     - ctest search.
   * - G10
     - The 30-device case does not lay out within its count, and its ctest is disabled.
     - low
     - The ctest stays in the list, disabled so that it costs CI no time, and the miss stands in signoff/pending with the measured outcome.
     - Pending row plan:generator:lc2_nets.
   * - G11
     - The hand-counted bound could not tell the largest of the least gaps from the smallest, because both hand cases had equal gaps.
     - low
     - A case of two nMOS that may share and one that may not, and a chain of three inverters, each bound counted in the test from the rule values, the first in both orders.
     - ctest search (bound_three).
   * - G12
     - The spread try can spend half of a call's count, so the open try of the first layout has only the other half and may end on it where a single try with the whole count would have routed.
     - low
     - None. The spread try routes the cells tried here in a few rounds, and the count is the cell's either way.
     - The benchmark.
   * - G13
     - A value of ``--rlimit`` above 4,294,967,295 wrapped to a smaller count or to 0.
     - low
     - ovgen refuses a count outside 1 to 4,294,967,295, and the budget is held under that.
     - Read in src/ovgen/main.cpp; no test.
   * - G14
     - A debug print was left in the router loop.
     - low
     - Removed.
     - Read in src/route/route.cpp.

The reviewer judged three departures from the plan sound: trial placements start from a guess and are shortened within a small count rather than left as any placement, the spread try comes before the open one, and a width that keeps failing to route raises only the search's lower end.

Cases found by the kit's checks on the first case cells
--------------------------------------------------------

The first runs of the case-cell configuration (signoff/cases.toml) on thin_input and island_pmos failed in drc and lef (C1 to C3). One more fault was found by reading the generator while mending them (C4), and another by a run of island_pmos after the fixes of the review below (C5). None of these was found by a review. Each was mended in the generator.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - C1
     - A poly contact on a thin gate stuck out of the 0.13 um poly (Cnt.g), because the contact pad was as wide as the gate.
     - high
     - A poly contact gets its own pad of Cnt.a / 2 + Cnt.d each way where the gate is narrower, which keeps Gat.b and Gat.d by itself, and two such pads never stand on neighbouring tracks (Gat.b notch).
     - ctest signoff_cases (drc of thin_input).
   * - C2
     - Four nodes of one net at the corners of a square left a hole of 0.08 by 0.26 um in the Metal1 (M1.b notch), where the wiring was not shortened.
     - high
     - First mended by filling the square, which the review showed to break M1.e (V2). The router now forbids the square.
     - ctest thin_region (a routing of thin_input holds no square; with the constraint removed it held 21); ctest signoff_cases (drc of both case cells).
   * - C3
     - A piece of Metal1 that the router gave a pin net but that joined none of its terminals stood under the LEF pin, off its net.
     - high
     - Pieces of a net that join none of its terminals are dropped after routing.
     - ctest signoff_cases (lef of both case cells).
   * - C4
     - A thin and an hv gate could share a gate column, whose poly is then as wide as the hv gate over the thin channel, and whose pads may not touch the thin gate's Activ.
     - medium
     - The placer and its first guess never put a thin and an hv gate on one column.
     - Read in src/place/place.cpp; no test plants such a placement.
   * - C5
     - After the fix of V3 below, island_pmos started at a narrower width, where its hv nMOS stood exactly over the island pMOS. Its VSS contact could not drop straight to the rail past the pMOS contacts, so every placement tried was unroutable until the count of solves ran out. Found by our own run of island_pmos after that fix.
     - medium
     - The VSS contacts of an nMOS-band item standing above the island or the hole keep one column clear of every contact of another net below. island_pmos lays out at its bound of 12 sites.
     - ctest gds_readback_island_pmos and signoff_cases (island_pmos generates); ``make bench``.

Review of the thin region and the VDDL pin (V1 to V6)
------------------------------------------------------

One reviewer with no part in the change was given the issue, the plan and the commit that built the thin region and the pin. The reviewer built ovgen, placed and routed cells of their own through its functions, ran the kit's DRC on them alone and in 84 abutments and mirrored rows, and ran the kit's KLayout LVS extraction. Each finding below was then checked against the sources and mended.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - V1
     - The placer could put a thin nMOS (or an hv nMOS) between two items of one VDDL island, which is drawn as one NWell from its first to its last Activ. thin_split placed as XMPI, XMNI, tie, XMN1 keeps every pair gap and the hole, passes the kit's DRC, and shorts AN, VDDL and VSS in LVS. thin_input took such a placement at 25 sites.
     - high
     - The island is an interval of columns in the placement model, and every lower-half item that may not stand above it keeps its gap (NW.d1, NW.d or NW.f1) outside it. The check after placement holds the same rules.
     - ctest thin_region (that placement of thin_split is refused as "XMNI breaks NW.d" and nothing else; the model's placements of thin_input and thin_split at six widths each pass the check).
   * - V2
     - The fill of C2 made Metal1 wider than M1.e_w. On tracks 1 and 17 it ran beside a rail at 0.195 um for more than 1 um, under M1.e (0.22 um).
     - medium
     - The router forbids four nodes of one net on the corners of a square, and nothing is filled.
     - ctest thin_region (no square in a routing of thin_input); ctest signoff_cases (drc).
   * - V3
     - The bound lost the thin region: an item standing above the hole has no gap to a thin nMOS, and the lower-half set dropped every item with such a partner, thin nMOS included. thin_nand was bounded at 24 columns and lays out at no less than 42.
     - medium
     - Items leave the lower-half set one at a time, the one with the most such partners first and hv before thin, so the thin nMOS and island stay. thin_nand is now bounded at 27 columns, which is still well under its width.
     - ctest thin_region (the bound of thin_nand is no less than that of the same cell without its hv pull-downs).
   * - V4
     - Shrinking the hole took in any tie inside the solver's hole, a substrate tie standing above the hole included, so the check after placement could refuse a legal placement.
     - low
     - The hole is shrunk round the thin items and the ties that fit in it, with the same test as the model's rules.
     - Read in src/place/place.cpp; no test places a substrate tie over the hole.
   * - V5
     - A VDDL port left out of the supplies was refused as neither a supply, an input nor an output, which does not say what to do.
     - low
     - The error now says that supplies must list VDDL.
     - ctest supplies.
   * - V6
     - The diff given to the reviewer held no 30-device case with the thin input inverter.
     - low
     - None needed. The case is tests/cases/bench/lc2_nets, changed in the same commit outside the part of the diff given.
     - ``make bench``; pending row plan:generator:lc2_nets.
   * - L1
     - A runt on A of 0.2 to 0.5 ns, or a VDDH ramp with A high, leaves the rising node in mid-rail with the opposite pulsed pull-up on against its pull-down, 30 to 180 uA for tens of us at tt and tens of ms at ss and -40 C, while every bench judged only clean edges.
     - high
     - Mended by a restore path on each node (doc/lc2.md, section Restore paths). A twin of the opposite arm senses the fight, and a mirror whose source is switched by the node's own input copies it into a pull-up on the stranded node. A Schmitt first stage mended nothing, and a high-threshold first stage left runts at ss and -40 C and raised the lowest VDDL to 0.507 V.
     - Spec rows lc2_settled_* on the schematic, and the whole sweep in doc/lc2.md, section Settled current (``benches/lc2_settle.py --widths study``). Runts of 0.15 and 0.16 ns at ss, -40 C, 3.0 V still leave the high node at 88 to 89% of VDDH after 1 ms with no fight, and longer runts and the ramps leave it at 90.6 to 97% (pending row plan:study:lc2_runt_short_of_rail).
   * - L2
     - Two inverters of 0.3/1.0 in each chain disarmed the rising node before it completed at every corner tried (n1 at 3.04 V of 3.3 V when D1 rose at tt).
     - medium
     - Four inverters in each chain. On the original circuit every margin at ss was positive but that of the falling n2 at -40 C and VDDL 1.08 V (-0.20 and -0.17 ns). The restore twins slow each pulsed pull-up, and on the mended circuit 11 of the 16 margins are negative (-0.05 to -0.52 ns), each on the falling node, which its static pull-down finishes without contention.
     - ``benches/lc2_timing.py edges`` at ss on the mended schematic (doc/lc2.md, section Timing); pending row plan:study:lc2_chain_margin.
   * - L3
     - The keeper bench takes the keeper current with n1 at VDDH/2, where drain-induced barrier lowering gives about 1.6 times the current at VDDH - 0.1 V, so the hold margin at -40 C is 8.6 to 8.9 and not 13 to 14.
     - medium
     - The keeper against the off current is now taken with n1 at 90% of VDDH, the limit of the criterion, and the keepers were widened from 1.0 to 1.2 um, because the margin there was 10.0 at tt, -40 C and 3.6 V.
     - ``signoff run`` spec row lc2_keep_over_off (held on the schematic); ctest lc2_bench_selftest.
   * - L4
     - The keeper bench holds n1, n2, D1 and D2 with sources. A source on a net that an extraction does not label makes a lone node with no warning, and holding D1 hides a chain fault.
     - medium
     - The bench now fails when a source on n2, D1 or D2 carries no current at all, which is what a source on a lone node gives. The rows are held on the schematic until the layout exists, and the layout must label n1, n2, D1 and D2. The settled-current and turn-off benches hold no inner node and judge at the ports.
     - ctest lc2_bench_selftest; pending rows ovshift:spec:lc2_keep_over_off and plan:study:keeper_forced_nodes.
   * - L5
     - The decoupling pMOS sits in depletion at Vgs of about -0.3 V and gives 52 fF against 136 fF at -2 V, so VKEEP follows a VDDH step with a gain of about 0.9. The keeper mirror ratio spreads 4.3 times over the corners because the diode is 0.3/4.0 and the keepers 1.0/0.45.
     - low
     - Not mended. Both are within the keeper margins at every point of the rows and of the study.
     - ``benches/lc2_compare.py margins``; ``benches/keepbias_study.py``.
   * - L6
     - The row keepbias_keeper_vddh_ratio runs at 25 and 125 C only, keepbias_vkeep_drop allows about four decades of keeper current, and benches/keepbias.sp repeats the keeper sizes of ovs_lc2_1.
     - low
     - The ratio row now runs at -40 and 125 C at tt and ss. The VKEEP drop row is kept as a bound on the bias point only. ctest keeper_current_check reads the keeper sizes from the schematic of ovs_lc2_1 and fails when the bench differs from them.
     - ctest keeper_current_check; ``benches/keepbias_study.py``.
   * - L7
     - The lowest-VDDL search assumes that conversion is monotonic in VDDL and simulates only the points it bisects. The first option set (trap) rang in one run on a static supply current.
     - low
     - Gear comes first in the fixed list of option sets, so the figures of current and energy are taken under it. Every value reported was simulated. The search still assumes that conversion is monotonic in VDDL.
     - ctest lc2_bench_selftest and lc2_compare_check.
   * - L8
     - Right after a VDDH ramp at ss, -40 C, and in some mismatch samples, conversion at VDDL 0.50 V fails. Slow A edges cause oscillation.
     - medium
     - Stated in doc/lc2.md and the README.
     - Pending rows lc2_vkeep_startup, lc2_input_transition and next_release.

Checked and found sound by the reviewer: the hole's height and its distance from every edge in mirrored rows (exactly TGO.f of oxide between two holes); the column counts of the thin region; abutment with every case and library cell in both flips and mirrored rows, where only LU.a and LU.b appear in cells without taps; NW.d, NW.d1, NW.e and NW.f to neighbours, and pSD round the island; the thin gates, their contact pads and Gat.b between them; the Metal2 pin, its Via1 and pad, its clearance in mirrored rows, a Via2 at mid-height in both orientations, and a block wire on the next track; the LEF pin and OBS; and the supply errors.

Review of Metal2 routing and the stranded-node mend (M1 to M5)
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - M1
     - The lowest-VDDL claim had no room for extraction. The bisection stepped by about 8 mV, the worst schematic point read 0.499 V against 0.50 V, and 10 um of n1 beside n2 moves the result by about 12 mV.
     - high
     - The bisection resolves to 2 mV. The claim stays 0.50 V and will be taken on the extracted netlist, and the schematic at its worst point must be at 0.48 V or less.
     - ``signoff run`` spec row lc2_lowest_vddl on the schematic (highest 0.491 V); ``benches/lc2_compare.py margins`` lists the room under 0.48 V at each point. Not met: 0.491 V at ss, -40 C, 3.0 V and 0.481 V at 3.6 V (pending row plan:study:lc2_lowest_vddl_margin). The extracted row comes with the layout.
   * - M2
     - VKEEP beside a switching net cuts the keeper margins to 4.5 and 1.93, and no DC row would see it.
     - high
     - The cell router keeps VKEEP's neighbour tracks for VDDH or nothing, and the block shields VKEEP.
     - ctest metal2 (the held neighbours of a VKEEP node, one track away refused and two away free). The group run on the extracted cell and the block are not built yet (pending rows plan:study:vkeep_unshielded, plan:block:bank). The Metal2 over a VKEEP contact is held too (W3).
   * - M3
     - A full-height VDDL pin and closed pin columns leave no Metal2 crossing where the placer counts one.
     - medium
     - A shorter VDDL pin, pin access within two tracks, and no Metal2 counted across them.
     - ctest metal2 (the island mid-cell refused with one track under the demand and placed at the limit), vddl_pin on three case cells. The LC2-size cases do not lay out (pending rows plan:generator:lc2_nets and plan:generator:lc2_mended).
   * - M4
     - The probed restore path, enabled by the opposite node, fed current into a node that its own pull-down was discharging, and no row measured it because the keeper bench held A low.
     - medium
     - The mirror of each restore path takes its source through a switch gated by the node's own input (A for the n2 path, AN for the n1 path), so it is off while that node's pull-down is on. The keeper bench counts the keeper and the restore path together as the opposing current at the switching edge, with A at the claimed VDDL and the twin that feeds the node on.
     - ``signoff run`` spec row lc2_on_over_keep on the schematic (least 13.9); doc/lc2.md, section Keeper margin and lowest VDDL, where the opposing current equals the keeper current at every point. The inverter delay in which the n1 path can still oppose XMN1 after A rises is not measured apart (section Restore paths).
   * - M5
     - A Via1 at column 1 breaks M2.b between flipped copies, and M2.c1 is not in the rule table.
     - medium
     - Metal2 keeps half of M2.b from each side edge, and M2.c1 is read from the maximal deck.
     - ctest metal2 (a Via1 at column 1 refused, column 2 accepted, and each side, edge, spacing and deck rule just past and at its limit); abutment of dcvs_thin in signoff/cases.toml.

Review of the built Metal2 router (W1 to W5)
---------------------------------------------

One reviewer with no part in the change was given the issue, the plan and the diff that added Metal2 to the router. The reviewer built ovgen, generated dcvs_thin, thin_input, island_pmos, lc2_nets and a ten-device cell of its own with a VKEEP gate net, ran the kit's DRC on them and read the LEF against the GDS. W1 to W4 are its findings. W5 was found while mending W1, when the routing model refused a routing that the router had drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - W1
     - dcvs_thin spends its count in the descent, and the routing of the shortened placement then ends on what is left, so the layout kept the routing of the search with no pruning and no Metal2-first descent (14 Metal2 runs and 34 Via1 in 8 devices).
     - medium
     - The shortened placement is tried only where what is left covers what the routing in hand spent. Otherwise, or where it does not route, the routing in hand is held for one check of a new model and then pruned and descended on what is left. The wiring stops before reading a solution or taking a bound out of the solver once its count is spent, so the cell keeps to its total.
     - ctest polish (chain_2 and dcvs_resized polished from a routing with no wiring, four garbled routings refused, and dcvs_thin with 28 Via1 within its count); ctest search (a total just over the search); the benchmark run of doc/generator.md.
   * - W2
     - lc2_nets ends on its count in the first check of the Metal2 model, after Metal1 alone is proven unroutable.
     - medium
     - None yet. The model of an LC2-size cell on two metals is too large for its count.
     - Pending rows plan:generator:lc2_nets and plan:generator:lc2_mended, with the values of the benchmark run.
   * - W3
     - The VKEEP neighbour rule left out VKEEP's diffusion contacts, so Metal2 of another net could pass over a VKEEP contact.
     - low
     - The Metal2 over a VKEEP contact and on the tracks beside it holds VDDH or nothing. The Metal1 beside it stays free, because the contact column is fixed by the placement. No cell built so far has a VKEEP contact and Metal2.
     - ctest metal2 (the nodes held over a VKEEP contact, the next tracks held and two tracks away free). No routing of a cell with a VKEEP contact on Metal2 is run.
   * - W4
     - The Metal2 area rule asked for runs of 4 nodes, although 3 nodes with a Via1 end cap meet M2.d (0.145 against 0.144 um2). Over-strict only.
     - low
     - None yet. A model that accepted a run of 3 nodes with a Via1 at an end was built and run, and the first Metal2 routing of dcvs_thin then ended on its count (164,891,257 units left) where it had routed before, so it was taken out again.
     - Pending row plan:generator:metal2_area_run.
   * - W5
     - Where a redundant run of Metal2 was removed with its Via1, the Metal1 under the Via1 could stay behind as a piece of the net joined to nothing, or as a stub that the model forbids.
     - low
     - What a removed run leaves apart from the net's terminals and pin is dropped with it. The model's own routing, before this clean-up, is what the polish holds.
     - drc of dcvs_thin in signoff/cases.toml; ctest polish (a polished routing is accepted again as one in hand).

Review of the stranded-node mend (N1 to N5)
--------------------------------------------

One reviewer with no part in the mend was given the issue, the plan and the diff of the cell netlist, with mirrors of 1.2 um (XMM1, XMM2), loads of 0.6 um (XMW1, XMW2) and restore pull-ups of 0.3 um (XMQ1, XMQ2). The reviewer ran ngspice on its own decks, with VKEEP set by a source at VDDH less 0.365 V in place of ovs_keepbias, against copies with the restore pull-ups disabled and with the restore paths removed. It ran no lowest-VDDL bisection, no mismatch and no extracted netlist. Each finding was then measured with the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - N1
     - On every clean edge the twin of the rising node's pull-up conducts from VDDH through XMU, XMT and the diode XMR to VSS until the chain disarms it, 48 to 51 fC per edge at tt, while the mirror that it feeds is switched off. VDDH charge per edge rose by 27% (rise) and 39% (fall) at tt.
     - medium
     - Stated, not mended. The reviewer proposed putting the diode's source behind the switch (XMR1 on s1, XMR2 on s2). On a copy it saved only 3% and 8% of the VDDH energy at tt (633 and 634 fJ against 654 and 692 fJ), because the twin then charges r1, s1 and the mirror gate instead, and with the rebalanced mirror of N2 it raised the lowest VDDL at ss, -40 C, 3.0 V to 0.529 V and the settled current at ss, -40 C to 0.39 and 0.46 nA, so it was not taken.
     - ``benches/lc2_compare.py edges`` (doc/lc2.md, sections Restore paths and Comparison with sg13g2_LevelUp); the probe copies were run with the same benches through SIGNOFF_NETLIST and are not kept.
   * - N2
     - Every clean edge, not only a runt, leaves a VDDH current tail that falls as 1/t, because the twin charges r1 or r2 and the diode then discharges it in weak inversion while the mirror copies that current from VDDH. It was 0.28 nA 10 us after an edge at tt, so the settled-current row at tt measures this tail, with a margin of 3 to 4, and extraction adds capacitance on r1, r2 and u.
     - medium
     - The gain was moved from the nMOS mirror to the pMOS mirror, as the reviewer proposed: XMM1 and XMM2 at 0.3 um (1:1 with XMR) and XMQ1 and XMQ2 at 0.6 um on loads of 0.3 um (2:1), the same restore gain with less of the decaying current copied from VDDH, because the restore pull-up carries nothing once its node is at VDDH. 10 us after a clean edge at tt the tail fell from 0.25 to 0.39 nA to 0.06 to 0.08 nA, and the greatest settled current over the sweep of the requirement from 0.39 to 0.29 nA. The smaller idle leakage of the mirror leaves runts at ss, -40 C partly restored (see L1). The tail is stated, and leakage is taken at DC operating points.
     - ``benches/lc2_settle.py --widths study`` and the tail at 10, 20 and 40 us (doc/lc2.md, section Settled current); spec rows lc2_settled_current and lc2_settled_current_cold.
   * - N3
     - The restore paths raise the static VDDH current, at ff, 125 C, 3.6 V from 1.34 and 1.26 nA to 2.35 and 2.28 nA, where the enabled branch XMW, XMM, XMS leaks 0.62 nA and the disabled XMQ leaks 0.20 nA into the node that its pull-down holds low.
     - low
     - The keeper rows count every current from the restore path into the node as opposing current at the edge, and the hold points count the idle path. The static current is stated at every corner. The mirror of N2 lowered it, at ff, 125 C, 3.6 V to 2.12 nA.
     - ``benches/lc2_compare.py static`` (doc/lc2.md, section Static current); spec rows lc2_keep_over_off and lc2_on_over_keep.
   * - N4
     - With VDDL at 0 V and VDDH up, A and AN are both low, no restore path can act, and a DC operating point settles in a symmetric state with n1 and n2 at 1.32 V that draws 246 uA at tt, 3.3 V (231 uA in the original circuit). Transients from six initial states settled to a logic state, and a VDDH ramp with VDDL at 0 V stopped ngspice in both circuits.
     - low
     - None in this cell, whose benches start with VDDL up and the state set by nodesets. The converter with VDDL absent is ovs_lc2iso_1 of the plan, which is not built yet.
     - Pending row plan:cell:ovs_lc2iso_1; the VDDH ramp with VDDL absent is not run.
   * - N5
     - ngspice stops in some runs at VDDL 0.44 to 0.50 V and in VDDH ramps at fs and sf, -40 C, in both circuits, and no option cures every run.
     - low
     - None needed in the benches: a settled-current, turn-off or keeper run that stops under every set of options fails the bench, and a lowest-VDDL trial that stops counts as no conversion and is listed, so the result can only read high. The stops stay open because they can hide the true lowest VDDL.
     - ctest lc2_bench_selftest and lc2_settle_selftest; pending row plan:study:lc2_stopped_trials.

The reviewer found no case in which a restore path opposed a switching pull-down: at tt, at ff at 125 and -40 C and at ss at -40 and 125 C, with input slews of 20 ps, 0.5 ns and 2 ns, the delays equalled those of the copy with the restore pull-ups disabled within 1 ps, and the charge through XMQ against the falling node was at most 0.65 fC per edge. Every case of the settled-current sweep settled under 1 nA within 3.3 us at tt and 13.2 us at ss and -40 C, the mirror was strong enough at ss, -40 C and did not fight transitions at ff, 125 C, and no wrong state or held current was seen.
