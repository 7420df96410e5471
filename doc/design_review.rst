Design review
=============

The plan was reviewed once before design work began (items R1 to R8), and a second review of the plan and the specification added five cases (S1 to S5). Both were done by reading, with no simulation. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and that part has a row in signoff/pending.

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
     - Not built yet. The rows come with ovs_lc2_1 (pending rows plan:figure:keeper_margin and plan:figure:lowest_vddl).
   * - R2
     - ovs_lsdn_1 could not be drawn, because a mid-height NWell edge left no room for a VDDL island holding an hv pMOS of 0.30 um.
     - high
     - The NWell edge is 4.25 um above VSS (at least 4.24), derived in the row template note from NW.b1, NW.c1 and NW.e1.
     - ctest case that places an hv pMOS of 0.30 um and its VDDL tie in a VDDL island (tests/cases/island_pmos). drc and abutment on ovs_lsdn_1 are not built yet.
   * - R3
     - The thin nMOS of the LC2 input inverter had no legal region and would extract as an hv device.
     - medium
     - A thin region, a ThickGateOx hole holding the VDDL island and a PWell strip, with TGO.e, TGO.b, TGO.d and NW.d.
     - Not built yet. The generator has no thin-oxide band (pending row plan:template:thin_region). drc and lvs on ovs_lc2_1 will cover it.
   * - R4
     - VDDL stays open in a routed block, because OpenROAD routes no power net and pdngen does not reach an inner Metal2 pin.
     - medium
     - An own block step draws a Metal3 VDDL strap at each row's mid-height and a Via2 on each pin; the VDDL pin spans mid-height in both orientations.
     - Not built yet (pending rows plan:template:vddl_pin and plan:block:bank). The routed check of signoff will cover it.
   * - R5
     - The planted turn-off cut could not be caught, because its bench probed inner nets that a layout fault hides.
     - medium
     - The turn-off row judges at the ports only, with the patch tying the arm gates to VSS.
     - Not built yet (pending rows plan:figure:lc2_turn_off and plan:fault:lc2_turn_off_cut).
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
     - Every cell names all its supplies in ``bias``. The three row cells have ``bias = {VDDH = "vdd"}``; converters will add VDDL and VKEEP.
     - ``signoff run`` logic check on ovs_inv_1 and ovs_tie (CI). The converter part comes with ovs_lc2_1.
   * - S1
     - LC2 can stick with n1 and n2 both low after VDDH ramps with A high, or after a short low pulse on A, because D2 is the inverse of D1 and not of n2. VDDH current then flows until A next falls while Y looks right.
     - high
     - D2 must come from n2 through its own delay chain. A row must limit the settled VDDH current after a VDDH ramp with A high and after short low pulses on A swept in width.
     - Not built yet (pending row plan:review5:case1). The case held for the plan as written.
   * - S2
     - The shared VKEEP net is never tested with its group. About 0.1 V of coupling from a 3.3 V neighbour uses up one decade of keeper margin.
     - high
     - The keeper-margin and lowest-VDDL rows must run with the stated group, the longest allowed VKEEP wire and switching 3.3 V neighbours. VKEEP is shielded or its length limited in the block to match.
     - Not built yet (pending row plan:review5:case2). The case held for the plan as written.
   * - S3
     - Keeper hold is never simulated with a fast nMOS at 125 C, where the pull-down leaks most.
     - medium
     - Keeper-margin rows at fs and ff, 125 C, VDDH 3.0 and 3.6 V, from the first release, with a long hold and A at a stated maximum low level.
     - Not built yet (pending row plan:review5:case3). The case held for the plan as written.
   * - S4
     - Liberty has no minimum pulse width, so timing analysis accepts pulses on A shorter than the LC2 re-arm time.
     - medium
     - Measure the shortest high and low pulses on A that keep the Liberty delay at each corner, and write them as min_pulse_width in Liberty and $width in Verilog.
     - Not built yet (pending row plan:review5:case4). The case held for the plan as written.
   * - S5
     - The Liberty rule gives every converter input VDDL as its related power pin, which is wrong for A of ovs_lsdn_1 and EN of ovs_lc2iso_1.
     - medium
     - Each pin takes its related power pin and input range from its own domain in the cell description, and the generated Liberty is tested for both pins.
     - Not built yet (pending row plan:review5:case5). The case held for the plan as written.
