# LC2 level converter

ovs_lc2_1 converts a VDDL signal (1.2 V core) to VDDH (3.3 V) with the limited-contention scheme of the section "Proposed Solution" of "LC2: Limited Contention Level Converter for Robust Wide-Range Voltage Conversion". The pull-downs fight only a weak keeper. Strong pulsed pull-ups and pull-downs finish each edge and are then disarmed by delay chains, so a slow corner or a low VDDL slows the converter down but does not make it fail. This note sizes the circuit for SG13G2 at schematic level with the kit's models, and compares it with the kit's sg13g2_LevelUp. A restore path on each node settles a node that a runt on A or a VDDH ramp leaves in mid-rail. The layout of ovs_lc2_1 comes later. ovs_keepbias, which biases the keepers, is drawn and signed off.

## Circuit

| role | devices | W/L (um) | gate |
|---|---|---|---|
| input inverter on VDDL | XMNI sg13_lv_nmos, XMPI sg13_lv_pmos | 0.5/0.13, 0.6/0.13 | A |
| pull-downs | XMN1 on n1, XMN2 on n2 | 2.0/0.45 | A, AN |
| keepers | XMK1, XMK2 | 1.2/0.45 | VKEEP |
| keeper enables | XME1, XME2 | 1.2/0.45 | n2, n1 |
| pulsed pull-ups | XMU1, XMU2 | 1.0/0.45 | n2, n1 |
| pull-up arms | XMA1, XMA2 | 1.0/0.45 | D1, D2 |
| pulsed pull-downs | XMD1, XMD2 | 1.0/0.45 | n2, n1 |
| pull-down arms | XMB1, XMB2 | 1.0/0.45 | D1, D2 |
| restore twins | XMT1 beside XMA1, XMT2 beside XMA2 | 0.3/0.45 | D1, D2 |
| restore diodes | XMR1, XMR2 (nMOS) | 0.3/0.45 | own drain |
| restore mirrors | XMM1, XMM2 (nMOS) | 0.3/0.45 | r1, r2 |
| restore switches | XMS1, XMS2 (nMOS, source of the mirror) | 0.3/0.45 | A, AN |
| restore loads | XMW1, XMW2 (pMOS diodes) | 0.3/0.45 | own drain |
| restore pull-ups | XMQ1 on n2, XMQ2 on n1 | 0.6/0.45 | m1, m2 |
| delay chains, four hv inverters each | XMN11 to XMP24 | 0.3/1.0 | n1 to D1, n2 to D2 |
| output inverter | XMNO, XMPO | 1.0/0.45, 2.0/0.45 | n1 |

Every device but the input inverter is an sg13_hv device. Each node has its own chain of four inverters, so D1 follows n1 and D2 follows n2 after the chain delay. The pull-up of a node is armed while its own D is low and the pull-down while its own D is high. A state with n1 and n2 both low therefore arms both pull-ups, and the node whose pull-down is off rises (review case S1). The chains use 1.0 um gates. Two inverters of 0.45 um disarmed the pulsed pull-down of n1 before n2 had reached VDDH at ff and 125 C, and the converter oscillated. Two inverters of 1.0 um still disarmed the rising node before it completed at every ss point (section Timing).

The pull-downs set the lowest VDDL, because at ss, -40 C and VDDL 0.5 V an hv nMOS carries about 0.4 nA per um, and n1 (about 20 fF) must fall by one pMOS threshold before the n2 pull-up takes over. They are 2.0 um wide (section Sizing of the pull-downs).

A must be driven by a logic gate. The figures here are for A edges of 100 ps. A slow edge on A, or A resting near VDDL/2, makes the converter oscillate, so that Y toggles and VDDH current flows. The greatest transition time of A comes with the Liberty.

The schematic before the restore paths is kept as tests/cases/lc2_original/ovs_lc2_1.spice, and the settled-current tests run it to show that the bench fails it.

## Restore paths

A runt on A or a VDDH ramp can disarm a rising node before it reaches VDDH (section Settled current). The node then stays in mid-rail. Its own pull-down is off, because the opposite node is low, and only the keeper charges it. Meanwhile the stranded node holds the opposite pulsed pull-up on, and that pull-up, armed by its own low D, fights the opposite pull-down. In the original circuit this fight drew 12 to 188 uA at tt and lasted beyond 1 ms at ss and -40 C.

Each restore path turns that fight into a pull-up on the stranded node. Side 1 restores n2. XMT1 shares its source u1 with XMA1 and its gate D1, so it carries a fixed share of any current that the n1 pull-up drives into n1. XMR1 turns it into a voltage, XMM1 mirrors it one to one, and XMW1 and XMQ1 mirror that twice into n2. XMS1, gated by A, is the source of XMM1. Side 2 restores n1 in the same way from XMT2, gated by D2 beside XMA2, with XMS2 gated by AN.

The path is shut in every state that has no fight. The twin conducts only while its pull-up is on and armed, that is while the opposite node is low or falling and its own D is low. At a clean edge the pull-up of the rising node is disarmed after one chain delay, and the twin with it.

The switch keeps the limited-contention principle (M4). Path 1 pulls n2 up only while A is high, when the n2 pull-down XMN2 is off. When A falls, XMS1 turns off at once and XMN2 turns on one inverter delay later. Path 2 pulls n1 up only while AN is high. When A rises, XMN1 turns on at once and XMS2 turns off one inverter delay later, so for that delay path 2 can oppose XMN1. It conducts then only once n1 has fallen far enough to turn XMU2 on. The reviewer simulated this overlap with the first mirror (doc/design_review.rst, the text below N5): the delays equalled those of a copy with the restore pull-ups disabled within 1 ps, and the charge through XMQ against the falling node was at most 0.65 fC per edge, at ff and 125 C. It has not been run apart with the committed mirror. The lowest VDDL, where XMN1 is weakest, fell from 0.497 to 0.491 V at the worst point with the paths in (both bisected to 2 mV). The keeper rows take the opposing current with the inverter settled (section Keeper margin and lowest VDDL). The edges of section Comparison with sg13g2_LevelUp include the transient part, and show the cost on the falling delay.

The path draws no bias. The keepers stay the only devices fed from ovs_keepbias (section Bias cost).

| cost, tt, 3.3 V, 25 C unless given | original | mended | run |
|---|---|---|---|
| delay, rise and fall (ps) | 465, 863 | 467, 956 | `python3 benches/lc2_compare.py edges` |
| delay at ss, 125 C, 3.0 V, rise and fall (ps) | 930, 1494 | 934, 1645 | same |
| VDDH energy, rise and fall (fJ) | 476, 481 | 651, 682 | same |
| VDDH leakage, A high and low (pA) | 1.11, 1.43 | 1.58, 1.91 | same |
| lowest VDDL at ss, -40 C, 3.0 and 3.6 V (V) | 0.497, 0.483 | 0.491, 0.481 | `python3 benches/lc2.py lowest-vddl` |

Most of the energy goes through the twin while the pulsed pull-up is on, into its diode while the mirror is switched off (review finding N1). The twin takes about a quarter of the current that flows through XMU1 or XMU2, which also slows the pull-up and so the falling edge.

The first sizing of the mirror had XMM at 1.2 um (four times XMR) and XMQ at 0.3 um on loads of 0.6 um (one half), the same gain. After every edge its mirror copied the decaying current of r1 or r2 four times from VDDH, which left 0.25 to 0.39 nA at tt 10 us later (review finding N2). The mirror now has its gain in the pMOS pair, where the restore pull-up carries nothing once its node is at VDDH. The sizing studies below were made with the first mirror.

### Sizing of the twin

A longer twin takes a smaller share of the pull-up current, and so costs less energy and delay, but restores a stranded node more slowly. We tried two lengths on copies of the schematic with the first mirror, given to the same benches in place of the committed netlist (SIGNOFF_NETLIST). The settled current is the greatest over the whole sweep of section Settled current.

| XMT1 and XMT2 | VDDH energy at tt, rise and fall (fJ) | fall delay at tt (ps) | settled current at tt, 10 us, 3.0 and 3.6 V (nA) | settled current at ss, -40 C, 1 ms, 3.0 and 3.6 V (pA) | lowest VDDL at ss, -40 C, 3.0 and 3.6 V (V) |
|---|---|---|---|---|---|
| 0.3/0.45 (taken) | 654, 692 | 952 | 0.280, 0.389 | 7.5, 11.4 | 0.493, 0.485 |
| 0.3/1.0 | 573, 587 | 914 | 0.451, 0.365 | 10.3, 10.7 | 0.495, 0.479 |
| 0.3/2.0 | 544, 552 | 904 | 0.557, 0.615 | 43.8, 13.0 | 0.499, 0.485 |

We keep 0.3/0.45. A twin of 0.3/1.0 would save about 13% of the VDDH energy and 4% of the fall delay, but the settled-current row at tt allows 1 nA after 10 us, the current of a node that is still being restored falls only slowly, and over the widths of the requirement the shortest twin left the most room for extraction to use up (2.6 times against 2.2 and 1.6). The longer twins also raise the lowest VDDL at the worst point. The 0.3/1.0 twin reaches 0.479 V at 3.6 V, but 0.495 V at 3.0 V, the worst point. A twin of 0.3/2.0 with XMQ1 and XMQ2 at 0.6 um gave 546 and 553 fJ and a fall delay of 909 ps and was not run further.

### Sizing of the pull-downs

With the restore paths in, the lowest VDDL at ss and -40 C is above the 0.48 V that the schematic must reach (M1), and the on current over the opposing current at ff and 125 C is under 10. Wider pull-downs raise the on current and the off current together. We tried 2.6 and 3.0 um on copies of the schematic with the first mirror, given to the same benches in place of the committed netlist (SIGNOFF_NETLIST).

| XMN1 and XMN2 | lowest VDDL at ss, -40 C, 3.0 and 3.6 V (V) | on / opposing at ff, 125 C, 3.0 and 3.6 V | keeper / off at tt, -40 C, 3.0 and 3.6 V | delay at tt, rise and fall (ps) | VDDH energy at tt, rise and fall (fJ) | VDDL energy at tt, fall (fJ) | greatest settled current at tt, 3.6 V, 10 us (nA) |
|---|---|---|---|---|---|---|---|
| 2.0/0.45 (taken) | 0.493, 0.485 | 9.47, 8.20 | 17.8, 30.1 | 465, 952 | 654, 692 | 11.1 | 0.389 |
| 2.6/0.45 | 0.483, 0.469 | 12.3, 10.6 | 13.6, 23.0 | 385, 920 | 645, 699 | 13.4 | 0.976 |
| 3.0/0.45 | 0.483, 0.467 | 14.0, 12.1 | 12.4, 20.9 | 351, 912 | 643, 704 | 14.9 | 0.434 |

Made by `benches/lc2.py lowest-vddl` and `keeper`, `benches/lc2_compare.py edges` and `benches/lc2_settle.py --widths study`. Neither width reaches 0.48 V at 3.0 V, and the lowest VDDL did not move between 2.6 and 3.0 um. At 2.6 um a high runt of 0.10 ns left n1 at 3.44 V and rising, with 0.976 nA 10 us later, against the limit of 1 nA. At 3.0 um the whole study (`benches/lc2_compare.py margins`) gave 0.621 V at tt, -40 C and 3.6 V, because the conversion deck stopped under every set of options at 0.555 and 0.619 V, at its operating point or on a time step too small, and the bench counts such a trial as no conversion. The spec row lc2_lowest_vddl runs at that point, so it would fail. We keep 2.0 um, and the lowest VDDL and the ff margin stay open.

## Keeper bias

The keepers mirror the top device of ovs_keepbias, a diode-connected hv pMOS of 0.3/4.0 um. Below it is an hv nMOS of 20 um (eight fingers, L 0.45 um) whose gate is on VSS, so the chain carries the off current of an hv nMOS. The keeper current then follows the off current of the pull-downs over process and temperature, and VDDH moves it only through drain-induced barrier lowering. An hv pMOS of 10/3.0 um with its gate on VKEEP and its source, drain and well on VDDH decouples VKEEP to VDDH.

This departs from the plan, which names a plain diode chain. A chain whose current is set by its headroom moves the keeper current 7.7 times at 125 C and about 50 times at -40 C between VDDH 3.0 and 3.6 V. It also does not follow the leakage that the keeper must beat, which rises a thousandfold from -40 to 125 C.

| cell | W/L (um) | role |
|---|---|---|
| XMD | 0.3/4.0 | diode, mirrored by every keeper |
| XML | 20/0.45, 8 fingers | off nMOS that sets the chain current |
| XMC | 10/3.0, 5 fingers | MOS capacitor from VKEEP to VDDH |

## Benches

| bench | what it measures | run by |
|---|---|---|
| benches/lc2.py keeper | keeper current into n1 and n2 at VDDH/2 and at 90% of VDDH, every current that opposes the switching pull-down (keeper and restore path), off current with A at 0.12 V, on current at VDDL 0.50 V, with n1, n2, D1 and D2 held by sources | signoff (rows lc2_keep_over_off, lc2_on_over_keep) |
| benches/lc2.py lowest-vddl | lowest VDDL at which Y converts, by bisection to 2 mV from 0.30 to 1.32 V, for ovs_lc2_1 or sg13g2_LevelUp | signoff (row lc2_lowest_vddl) and the study |
| benches/lc2_settle.py | VDDH current of the converter and Y off its rail, 10 us or 1 ms after runts on A and after a VDDH ramp, at the ports | signoff (rows lc2_settled_*) and the study with --widths study |
| benches/lc2_turnoff.py | delay from A to Y and VDDH charge per edge at VDDL 0.50 V after each level of A has been held 400 ns, at the ports | signoff (rows lc2_turn_off_delay, lc2_turn_off_charge) |
| benches/keepbias.sp | VDDH less VKEEP, the chain current, and the keeper current of ovs_lc2_1 fed from VKEEP at VDDH 3.0 and 3.6 V | signoff (rows keepbias_*) |
| benches/lc2_compare.py | the corner tables, the keeper hold, the static VDDH current and the comparison with sg13g2_LevelUp | the study |
| benches/lc2_timing.py | chain delay against edge completion, re-arm time and shortest pulses | the study |
| benches/lc2_group.py, benches/keepbias_study.py | group size and VKEEP wire, keeper current over VDDH, bias cost | the study |

Each LC2 bench has ovs_keepbias on VKEEP, a 10 fF load on Y and A edges of 100 ps. The benches run ngspice with one thread in their own folder and fail on any ngspice error. A transient that stops on a time step too small is run again with the next of nine fixed sets of integration options, because the PSP models at these low currents converge under some sets and not others. The settled-current bench has its own four sets, all gear, because trap rings on a current held at leakage level. A bisection trial whose every set stops is counted as no conversion and listed in the study's report.

Converting means that Y settles within 10% of its rails within 10 us after each A edge. We state 10 us because an hv pull-down near 0.5 V carries about 0.4 nA per um at ss and -40 C, and the edges there take microseconds. The bench drives four A edges 12.5 us apart and judges all four.

Under signoff, the command benches take the corner's header and the netlist of ovs_lc2_1 that signoff gives. ovs_keepbias is taken from its schematic there, and its own rows judge its extracted netlist.

## Keeper margin and lowest VDDL

The keeper must carry at least ten times the off current of the opposite pull-down, with A at its highest low level of 0.12 V, and the pull-down's on current at the lowest VDDL that we claim, 0.50 V, must be at least ten times every current that opposes it at the switching edge. The first is taken with the node at 90% of VDDH, where a node that has sagged to the limit of the criterion must be restored, and the second with the node at VDDH/2, where the keeper fights hardest. The opposing current is the keeper's and the restore path's into the node together, with the opposite chain output low as at the edge, so that the twin which feeds the restore path into this node is on (M4). The keeper current at 90% of VDDH also counts the idle restore path. With the 1.0 um keepers of the first sizing the margin there was 10.0 at tt, -40 C and 3.6 V, so the keepers are 1.2 um wide. The table gives both at every point of the keeper rows (R1) and at fs and ff at 125 C (S3), with the lowest VDDL of both converters. Made by `python3 benches/lc2_compare.py margins` on the mended schematic. VDDL is the corner's own (tt 1.2 V, ss and fs 1.08 V, ff 1.32 V).

| process | temp (C) | VDDH (V) | keeper at VDDH/2 (nA) | opposing at the edge (nA) | keeper at 0.9 VDDH (nA) | off (nA) | on at 0.50 V (uA) | keeper / off | on / opposing | LC2 lowest VDDL (V) | LevelUp lowest VDDL (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 0.000761 | 0.000761 | 0.000604 | 0.0000470 | 0.0103 | 12.8 | 13,500 | 0.429 | 0.856 |
| tt | -40 | 3.6 | 0.00136 | 0.00136 | 0.00102 | 0.0000727 | 0.0129 | 14.1 | 9,430 | 0.408 | 0.866 |
| tt | 125 | 3.0 | 36.5 | 36.5 | 31.7 | 0.656 | 0.589 | 48.3 | 16.1 | 0.318 | 0.696 |
| tt | 125 | 3.6 | 47.4 | 47.4 | 40.5 | 0.854 | 0.658 | 47.4 | 13.9 | 0.314 | 0.706 |
| ss | -40 | 3.0 | 0.000220 | 0.000221 | 0.000173 | 0.0000104 | 0.000776 | 16.6 | 3,510 | 0.491 | 0.920 |
| ss | -40 | 3.6 | 0.000366 | 0.000366 | 0.000274 | 0.0000159 | 0.000969 | 17.2 | 2,650 | 0.481 | 0.924 |
| ss | 125 | 3.0 | 6.21 | 6.21 | 5.38 | 0.154 | 0.149 | 34.9 | 24.0 | 0.312 | 0.782 |
| ss | 125 | 3.6 | 8.13 | 8.13 | 6.89 | 0.200 | 0.169 | 34.5 | 20.7 | 0.310 | 0.790 |
| fs | 125 | 3.0 | 63.3 | 63.3 | 55.4 | 1.37 | 1.09 | 40.4 | 17.2 | 0.312 | 0.667 |
| fs | 125 | 3.6 | 82.0 | 82.0 | 70.6 | 1.79 | 1.21 | 39.5 | 14.7 | 0.308 | 0.677 |
| ff | 125 | 3.0 | 200 | 200 | 177 | 2.87 | 1.90 | 61.9 | 9.49 | 0.300 or less | 0.595 |
| ff | 125 | 3.6 | 253 | 253 | 222 | 3.74 | 2.08 | 59.2 | 8.22 | 0.300 or less | 0.605 |

The opposing current equals the keeper current at every point. With the inverter settled, the switch of the restore path is off at the edge, and the path adds only its leakage, which the keeper current already holds. The keeper margin rose over the original circuit (least 12.8 against 11.4) because the idle restore path feeds a little current into a node at 90% of VDDH, and the keeper current at VDDH/2 rose by up to 35% at -40 C for the same reason. The lowest VDDL is bisected to 2 mV, and no trial of this run stopped.

We claim a lowest VDDL of 0.50 V, and the spec row lc2_lowest_vddl holds the converter to it at tt and ss. The claim holds once VKEEP has settled. After VDDH is powered up, VKEEP settles on the femtoampere current of ovs_keepbias, and at ss and -40 C the converter fails to convert at VDDL 0.50 V right after the ramp. At the corner's own VDDL it converts. The claim is for the process corners without local mismatch. With mismatch, some samples at ss, -40 C and 3.0 V fail to convert at 0.50 V.

The claim will be taken on the extracted netlist, where 10 um of n1 beside n2 raises the result by about 12 mV, so the schematic must stay at 0.48 V or less at its worst point (M1). It gives 0.491 V at ss, -40 C, 3.0 V and 0.481 V at 3.6 V, which stay open in signoff/pending. The kit's sg13g2_LevelUp needs up to 0.924 V in the same bench.

The on current at 0.50 V is at least 13.9 times the opposing current at tt and ss, but only 9.49 and 8.22 times at ff and 125 C, which stays open. The converter still converts there down to 0.30 V.

## Keeper hold

A long hold with A at 0.12 V (n1 side) and with A at VDDL (n2 side) checks that the keeper wins at the points where the pull-down leaks most (S3). Made by `python3 benches/lc2_compare.py hold` on the mended schematic. Each hold lasts 20 times the time that the off current alone would take to pull the node down by 10% of VDDH, and at least 200 us.

| process | temp (C) | VDDH (V) | side | off current (pA) | hold (us) | least node (V) | greatest Y on the n1 side (mV) |
|---|---|---|---|---|---|---|---|
| fs | 125 | 3.0 | n1 | 1371 | 200 | 2.9990 | 0.13 |
| fs | 125 | 3.6 | n1 | 1787 | 200 | 3.5989 | 0.11 |
| ff | 125 | 3.0 | n1 | 2865 | 200 | 2.9991 | 0.12 |
| ff | 125 | 3.6 | n1 | 3741 | 200 | 3.5990 | 0.11 |
| ss | 125 | 3.6 | n1 | 200 | 750 | 3.5990 | 0.12 |
| fs | 125 | 3.0 | n2 | 219 | 450 | 2.9998 | |
| fs | 125 | 3.6 | n2 | 282 | 400 | 3.5998 | |
| ff | 125 | 3.0 | n2 | 454 | 250 | 2.9999 | |
| ff | 125 | 3.6 | n2 | 585 | 200 | 3.5999 | |
| ss | 125 | 3.6 | n2 | 33 | 3350 | 3.5998 | |

Every node stayed within 2 mV of VDDH.

## Static current

The converter's own VDDH current at DC with A settled, ovs_keepbias counted apart, in pA. Made by `python3 benches/lc2_compare.py static` on the mended schematic, at VDDL of the corner.

| process | temp (C) | A low, 3.0 V | A low, 3.3 V | A low, 3.6 V | A high, 3.0 V | A high, 3.3 V | A high, 3.6 V |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.105 | 0.200 | 0.407 | 0.0879 | 0.149 | 0.281 |
| tt | 25 | 1.27 | 1.91 | 3.07 | 1.12 | 1.58 | 2.40 |
| tt | 125 | 514 | 563 | 623 | 464 | 512 | 571 |
| ss | -40 | 0.0591 | 0.0693 | 0.0837 | 0.0594 | 0.0701 | 0.0845 |
| ss | 25 | 0.236 | 0.282 | 0.354 | 0.227 | 0.273 | 0.341 |
| ss | 125 | 191 | 208 | 228 | 164 | 180 | 199 |
| ff | -40 | 2.64 | 5.41 | 10.3 | 1.70 | 3.50 | 6.74 |
| ff | 25 | 13.2 | 21.0 | 33.2 | 10.6 | 16.1 | 24.7 |
| ff | 125 | 1740 | 1910 | 2120 | 1650 | 1830 | 2050 |
| fs | -40 | 0.0650 | 0.0807 | 0.108 | 0.0655 | 0.0790 | 0.101 |
| fs | 25 | 1.25 | 1.51 | 1.91 | 1.44 | 1.72 | 2.12 |
| fs | 125 | 540 | 596 | 664 | 563 | 627 | 703 |
| sf | -40 | 0.406 | 0.913 | 1.91 | 0.271 | 0.590 | 1.23 |
| sf | 25 | 3.09 | 5.21 | 8.84 | 2.25 | 3.66 | 6.09 |
| sf | 125 | 694 | 758 | 836 | 569 | 625 | 694 |

The greatest is 2.12 nA with A low at ff, 125 C, 3.6 V. With the first mirror it was 2.35 nA there, and 1.33 nA in the original circuit, run with the same command on tests/cases/lc2_original (review finding N3).

## Comparison with sg13g2_LevelUp

Both converters drive 10 fF from A edges of 100 ps. The kit's netlist of sg13g2_LevelUp is included from the kit. Made by `python3 benches/lc2_compare.py edges` on the mended schematic. Energy is the charge drawn from each supply over 5 us after the edge, times its voltage, less the leakage over that window and less C_L VDDH^2 on the rising edge. Leakage is taken at DC operating points. The current of ovs_keepbias is counted apart.

| corner | figure | ovs_lc2_1 | sg13g2_LevelUp |
|---|---|---|---|
| tt | delay, rise and fall (ps) | 467, 956 | 551, 637 |
| tt | slew of Y, rise and fall (ps) | 210, 237 | 187, 206 |
| tt | VDDH energy, rise and fall (fJ) | 651, 682 | 333, 335 |
| tt | VDDL energy, fall (fJ) | 11.1 | 24.4 |
| tt | VDDH leakage, A high and low (pA) | 1.58, 1.91 | 0.58, 1.19 |
| tt | VDDL leakage, A high and low (pA) | 27.3, 18.5 | 154, 170 |
| ss, 125 C | delay, rise and fall (ps) | 934, 1645 | 1328, 1254 |
| ss, 125 C | VDDH energy, rise and fall (fJ) | 537, 539 | 345, 281 |
| ss, 125 C | VDDH leakage, A high and low (pA) | 164, 191 | 41, 92 |
| ss, 125 C | VDDL leakage, A high and low (pA) | 231, 71 | 1761, 713 |

One ovs_keepbias draws 2.0 pA from VDDH at tt and 146 pA at ss and 125 C, shared by its group. At nominal supplies LC2 is faster on the rising edge and slower on the falling edge, whose path runs through the input inverter, XMN2 and the n1 pull-up, which the twin XMT1 slows. It draws about twice the VDDH energy of sg13g2_LevelUp per edge at tt, in the two chains of four inverters and in the restore twins, and less VDDL energy and leakage. Its advantage is the lowest VDDL, not speed or energy at 1.2 V. The figures of this section were checked against a circuit with known delay, slew, energy and leakage (ctest lc2_compare_check).

## Timing

Each chain must hold its node's pulsed devices armed until the edge has completed, that is until n1 and n2 are both within 10% of their final rails. The table gives, at ss, the chain delay (node at VDDH/2 to its D at VDDH/2) less the time from the node at VDDH/2 to completion, for the smaller of the two chains. Made by `python3 benches/lc2_timing.py edges --process ss --temp T --vddh VH --vddl VL` on the mended schematic.

| VDDL (V) | VDDH (V) | temp (C) | A rise: completion (ns) | A rise: margin (ns) | A fall: completion (ns) | A fall: margin (ns) |
|---|---|---|---|---|---|---|
| 1.08 | 3.0 | -40 | 1.54 | -0.19 | 1.87 | -0.52 |
| 1.08 | 3.6 | -40 | 1.48 | -0.14 | 1.75 | -0.44 |
| 1.08 | 3.0 | 125 | 2.38 | -0.05 | 2.64 | -0.51 |
| 1.08 | 3.6 | 125 | 2.31 | -0.05 | 2.46 | -0.44 |
| 0.60 | 3.0 | -40 | 267 | +0.11 | 243 | -0.10 |
| 0.60 | 3.6 | -40 | 196 | +0.06 | 159 | -0.14 |
| 0.60 | 3.0 | 125 | 19.7 | +0.35 | 17.9 | +0.03 |
| 0.60 | 3.6 | 125 | 17.1 | +0.22 | 15.7 | -0.07 |

Eleven of the sixteen margins are negative, against two before the restore paths, because the twin slows each pulsed pull-up. Each negative margin is that of the falling node, whose chain ends before the node is within 10% of VSS. The falling node is held down by its own static pull-down (XMN1 or XMN2), which finishes it without contention, so the edge completes a little later than the chain. The edges at ss, -40 C, 3.6 V and VDDL 0.60 V needed the third set of integration options. With two inverters in each chain, on the original circuit, the margins were -0.13 to -0.58 ns at every ss point, and at -40 C the falling edge did not complete within 10 us. This case stays open in signoff/pending.

The shortest pulse on A is the one after which the opposite edge still has the settled delay within 5% (S4). Made by `python3 benches/lc2_timing.py rearm --pulse P`.

| corner | chain delay (ns) | shortest high pulse (ns) | shortest low pulse (ns) |
|---|---|---|---|
| tt, 3.3 V, 25 C, VDDL 1.2 V | 0.97 to 0.98 | 0.91 | 1.73 |
| ss, 3.0 V, 125 C, VDDL 1.08 V | 1.60 to 1.71 | 2.44 | 2.91 |

The shortest high pulse at tt is shorter than the chain delay, and was 1.36 ns with the first mirror. We did not look further into which path carries the second edge there.

## Settled current

After a runt on A or a VDDH ramp, the converter must settle to a state in which only its keeper and leakage currents flow (S1). The requirement is that after each low and high pulse on A of 0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.60, 1.0 and 2.0 ns, and after a VDDH ramp of 10 us from 0 V with A high and with A low, the VDDH current of the converter, ovs_keepbias counted apart, is under 1 nA within 10 us at tt and within 1 ms at ss and -40 C, at VDDH 3.0 and 3.6 V. Y must also be on its rail.

benches/lc2_settle.py judges only the ports. It takes the greatest magnitude of the converter's VDDH current over the last tenth of the wait, so that a node still moving cannot pass by feeding VDDH, and the greatest distance of Y from the rail that A sets, as a share of VDDH. Signoff runs the pulses of 0.15 to 0.30 ns of each polarity, which stranded the original circuit, and both ramps, at tt over 10 us (rows lc2_settled_current and lc2_settled_output) and at ss and -40 C over 1 ms (rows lc2_settled_current_cold and lc2_settled_output_cold), each at VDDH 3.0 and 3.6 V. The study runs the whole sweep with `--widths study --study`, which also reads n1 and n2.

| corner | wait | VDDH (V) | greatest current (nA) | after | greatest Y error (share of VDDH) | cases passing |
|---|---|---|---|---|---|---|
| tt, 25 C | 10 us | 3.0 | 0.287 | ramp with A low | 2.0e-8 | 20 of 20 |
| tt, 25 C | 10 us | 3.6 | 0.213 | high pulse of 0.15 ns | 1.6e-8 | 20 of 20 |
| ss, -40 C | 1 ms | 3.0 | 0.0017 | ramp with A low | 3.2e-10 | 20 of 20 |
| ss, -40 C | 1 ms | 3.6 | 0.0040 | high pulse of 0.15 ns | 5.7e-10 | 20 of 20 |

Made by `python3 benches/lc2_settle.py --wait W --process P --temp T --vddh VH --vddl VL --widths study --study` on the mended schematic, VDDL 1.2 V at tt and 1.08 V at ss.

A runt that strands a node now leaves a current under a nanoampere, but the node is not always restored to its rail within the wait. The restore path carries a share of the fight, and the fight fades as the stranded node nears VDDH and turns the opposite pull-up off, so the last part is left to the keeper. At tt, runts of 0.10 to 0.40 ns leave the high node at 93 to 97% of VDDH after 10 us, rising by 4 to 12 mV over the last microsecond, with 0.09 to 0.22 nA, and the ramp with A low at 3.0 V leaves it at 96% with 0.29 nA. At ss, -40 C and 3.0 V, runts of 0.20 to 0.60 ns and both ramps leave it at 90.6 to 93.1% after 1 ms, and a runt of 0.15 ns of either polarity at 88.6% (n2) and 89.1% (n1), rising by at most 8 mV over the last 100 us, with 1.0 to 1.7 pA. Y stays on its rail, and the bench passes every case. The nodes under 90% of VDDH, the level from which the keeper rows require a node to be restored, stay open in signoff/pending. With the first mirror these runts were restored to the rail, but for the shortest, of 0.10 to 0.17 ns. We read this as the leakage of its wider XMM, which pulled each restore pull-up a little on in every state: the keeper current at VDDH/2 at ss, -40 C and 3.0 V was 0.42 pA then and is 0.22 pA now. It came at the cost of the tail below.

A clean edge, a pulse of 0.6 ns or more, leaves 0.06 to 0.08 nA at tt after 10 us, the decay of r1 or r2 through its diode after the twin has charged it, copied from VDDH by the mirror (review finding N2). After a high pulse of 2.0 ns at tt and 3.6 V it was 0.082, 0.032 and 0.018 nA 10, 20 and 40 us later (`--widths 2e-9 --wait` 1e-5, 2e-5 and 4e-5). With the first mirror it was 0.39, 0.19 and 0.097 nA, and the original circuit settled to at most 15 pA after a clean pulse. Capacitance that extraction adds on r1, r2, m1 or m2 raises this tail in proportion.

Between the widths of the requirement, runts of 0.10 to 0.12 ns come nearest the limit. We ran 0.102 to 0.12 ns in steps of 2 ps and 0.13 and 0.14 ns at tt, and 0.16 to 0.19 ns in steps of 10 ps at ss and -40 C, each of both polarities, with `--widths` and those lists. The greatest were 0.52 nA after a high pulse of 0.112 ns at 3.0 V and 0.48 nA after a high pulse of 0.108 ns at 3.6 V, with n1 at 2.73 and 3.36 V and rising. At ss and -40 C the greatest was 5.2 pA, after a high pulse of 0.16 ns that left n1 at 2.65 V of 3.0 V (88.3%). Every case passed, with 1.9 times of room at tt. The current does not vary smoothly with the width. With the first mirror the greatest was 0.81 nA, after a high pulse of 0.11 ns at 3.6 V.

The original circuit fails the same bench (ctest lc2_settle_original, on the signoff widths at tt, 3.6 V). Its whole sweep at tt over 10 us fails 9 of the 20 cases at 3.0 V, up to 69.0 uA after a high pulse of 0.30 ns and 17.5 and 55.5 uA after the ramps with A high and low, and 11 of the 20 at 3.6 V, up to 188 uA after a high pulse of 0.40 ns, with Y 14.5% of VDDH off its rail. At ss and -40 C over 1 ms it fails 10 of the 20 cases at each VDDH, up to 113 uA after a high pulse of 0.60 ns at 3.0 V with Y 85% of VDDH off its rail, and up to 56.5 uA after the ramp with A low at 3.6 V.

The settled current of a stranded node was compared with a second simulation (ctest lc2_settle_hand). After a low pulse of 0.25 ns on the original circuit at tt, 3.6 V, the bench's current 10 us later agrees within 5% with the DC current of XMU1, XMA1 and XMN1 and the first inverter of n2's chain, with n2 held at the level that the bench read.

Two other mends were tried on copies of the schematic before this one. A Schmitt trigger as the first stage of each chain mended nothing. A first stage with a high threshold (a pMOS of 1.0/0.45 and an nMOS of 0.3/4.0) mended the ramp at ss and -40 C, but runts of 0.20 to 0.39 ns at ss, -40 C and 3.6 V still left 2.7 to 21.5 uA 1 ms later, and the lowest VDDL at ss, -40 C and 3.0 V rose to 0.507 V.

## Turn-off

Once A has been held long enough for both chains to disarm every pulsed device, the next edge must be carried by the pull-downs and the keeper alone (R5, G5). benches/lc2_turnoff.py drives A at VDDL 0.50 V, the claimed lowest, with six edges each held 400 ns, and judges the last four at the ports. The delay is from A at VDDL/2 to Y at VDDH/2, and an edge that Y does not follow within its hold counts as 400 ns. The charge is that of the converter's own VDDH branch over each hold. 400 ns is more than ten chain delays after the edge has completed at every corner of the rows.

| corner | VDDH (V) | greatest delay (ns) | greatest charge per hold (pC) |
|---|---|---|---|
| tt, 25 C | 3.0 | 121 | 0.278 |
| tt, 25 C | 3.6 | 95.5 | 0.341 |
| ss, 125 C | 3.0 | 77.5 | 0.274 |
| ss, 125 C | 3.6 | 62.7 | 0.334 |

Made by `python3 benches/lc2_turnoff.py --process P --temp T --vddh VH` on the mended schematic. The rows allow 180 ns and 0.5 pC.

tests/faults/cut_turn_off.patch ties the arm gates of n1 (XMA1 and XMB1) to VSS, as a cut gate settles, so that the n1 pulsed pull-up stays armed and its pulsed pull-down never arms. The faults check of `signoff run` applies it to a copy and requires row lc2_turn_off_delay to fail. On the schematic at tt, 25 C and at ss, 125 C, VDDH 3.0 V, Y followed none of the four judged edges under the patch, so the delay is the hold of 400 ns. The charge row does not catch the cut. The armed n1 pull-up holds n1 at VDDH against XMN1, which carries a few nanoamperes at 0.50 V, so n1 never switches and the patched converter drew only 0.070 pC (tt) and 0.111 pC (ss) per hold, less than the clean one.

## Keeper bias and group

The keeper current of one converter, fed from VKEEP into a node at VDDH/2, moves at most 1.63 times between VDDH 3.0 and 3.6 V at every process and at -40, 25 and 125 C. A plain chain of five diode-connected hv nMOS sized to the same current at tt and 25 C moves 4.1 to 19.4 times, and one of three, 2.3 to 68.6 times. Made by `python3 benches/keepbias_study.py`, which runs the keeper and ovs_keepbias apart from the converter, so the restore paths do not change it.

| process | temp (C) | keeper at 3.0 V (pA) | keeper at 3.6 V (pA) | ratio | ovs_keepbias at 3.0 V (pA) | at 3.3 V (pA) | at 3.6 V (pA) | plain chain of five, ratio |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.705 | 1.09 | 1.54 | 0.0098 | 0.0116 | 0.0139 | 17.4 |
| tt | 25 | 113 | 165 | 1.47 | 1.71 | 2.01 | 2.36 | 9.34 |
| tt | 125 | 36,280 | 47,130 | 1.30 | 590 | 658 | 739 | 4.60 |
| ss | -40 | 0.175 | 0.273 | 1.56 | 0.0046 | 0.0054 | 0.0065 | 13.0 |
| ss | 25 | 10.5 | 15.4 | 1.47 | 0.274 | 0.321 | 0.378 | 8.81 |
| ss | 125 | 6,143 | 8,038 | 1.31 | 146 | 163 | 182 | 4.72 |
| ff | -40 | 10.7 | 17.5 | 1.63 | 0.071 | 0.087 | 0.107 | 19.4 |
| ff | 25 | 1,350 | 1,983 | 1.47 | 11.5 | 13.5 | 16.0 | 9.70 |
| ff | 125 | 199,400 | 252,100 | 1.26 | 2443 | 2730 | 3065 | 4.06 |
| fs | -40 | 1.32 | 2.10 | 1.60 | 0.023 | 0.028 | 0.034 | 18.4 |
| fs | 25 | 238 | 349 | 1.47 | 4.33 | 5.07 | 5.96 | 9.51 |
| fs | 125 | 63,230 | 81,850 | 1.29 | 1179 | 1317 | 1476 | 4.50 |
| sf | -40 | 0.556 | 0.850 | 1.53 | 0.0059 | 0.0069 | 0.0082 | 16.1 |
| sf | 25 | 55.6 | 81.6 | 1.47 | 0.694 | 0.813 | 0.958 | 9.16 |
| sf | 125 | 21,400 | 27,900 | 1.30 | 298 | 333 | 374 | 4.66 |

### Bias cost

The restore paths take no bias, so the bias cells of one group are one ovs_keepbias. Its VDDH current is the chain column of the table above: 2.0 pA at tt, 3.3 V and 25 C against the limit of 100 nA, and at most 3.07 nA, at ff, 125 C and 3.6 V. No new bias cell was needed.

The keeper current printed by benches/keepbias.sp agrees within 10% with a lone keeper and enable whose gate is held at the printed VKEEP (ctest keeper_current_check at tt, 25 C, 3.3 V).

VKEEP is a high-impedance node, held only by about 50 fF of depletion capacitance in XMC and the keeper gates. One ovs_keepbias served N converters over a Metal2 VKEEP wire of minimum width (0.515 ohm and 3.62 aF per um, from the kit's technology LEF), modelled in at least ten pi sections, with VDDH at 3.6 V and VDDL at 0.60 V, and every converter switching on the same A edge. The keeper margins are those of benches/lc2.py keeper with VKEEP held at its highest and lowest value at the far end. Made by `python3 benches/lc2_group.py --count N --length L --route R`.

| route | corner | N | length (um) | VKEEP rise, fall (mV) | keeper / off | on / keeper | converting |
|---|---|---|---|---|---|---|---|
| undisturbed | ss, 125 C | | | | 34.1 | 21.0 | |
| undisturbed | ff, 125 C | | | | 59.0 | 8.25 | |
| 3.3 V signals beside | ss, 125 C | 8 | 5 | 113, 136 | 4.5 | 1.93 | 8 of 8 |
| 3.3 V signals beside | ff, 125 C | 8 | 5 | 106, 99 | 10.8 | 2.53 | 8 of 8 |
| VDDH beside | ss, 125 C | 8 | 2000 | 0.1, 6.1 | 34.0 | 18.8 | 8 of 8 |
| VDDH beside | ff, 125 C | 8 | 2000 | 0.3, 7.0 | 58.7 | 7.5 | 8 of 8 |
| VDDH beside | ss, 125 C | 64 | 2000 | 0.8, 40.8 | 33.6 | 9.98 | 64 of 64 |

With a switching 3.3 V signal at minimum spacing on each side (463 aF per um, from the side-wall value of the kit's Magic extraction rules), even 5 um of wire moves VKEEP by more than 0.1 V and the margins fall far below 10, and VKEEP does not recover at ss within the 12.5 us to the next edge. With a VDDH track on each side and 8 converters, 2000 um moves VKEEP by at most 7 mV, and the margins stay within 10% of the undisturbed ones. At ff the on current over the keeper is already under 10 without the wire (section Keeper margin and lowest VDDL). With 64 converters switching together VKEEP falls by 41 mV, which strengthens every keeper, and the on current over the keeper falls to 9.98 at ss.

The group figures of this section were made on the original circuit, before the restore paths, and have not been run again. The keeper margins of one converter did not fall with the restore paths (section Keeper margin and lowest VDDL), but their effect on a group is not measured. We state a group of 8 converters on one ovs_keepbias, over a VKEEP wire of at most 2000 um with a VDDH track on each side. The block step must route VKEEP so. The runs at ss and -40 C, made with the first sizing (1.0 um keepers and two inverters in each chain), did not give a result: the transient started with VKEEP 115 mV below VDDH against 313 mV at its operating point, where the chain carries 5 fA, and several runs stopped on a time step too small. A DC run of ovs_keepbias with 16 and with 64 converters at ss, -40 C and 3.6 V gives 0.320 and 0.313 V below VDDH, so the loading of the keepers is not the cause. This case stays open.

## Checks of the benches

Every kind of figure in this note that signoff does not simulate again is measured once more on a circuit whose answer follows from a closed formula, or by a second simulation, with the same functions that the study calls:
- ctest lc2_compare_check: delay, slew, energy per edge and leakage;
- ctest lc2_timing_check: chain delay, edge completion and margin, shortest pulse, and the node capacitance, off current and least node of the hold;
- ctest lc2_group_check: the wire's resistance and capacitance read from the kit's files, and the VKEEP step and recovery;
- ctest keeper_current_check: the keeper current of benches/keepbias.sp against a lone keeper;
- ctest lc2_settle_hand: the settled current of a stranded node against the DC current of the devices that fight (section Settled current);
- ctest lc2_turnoff_check: delay and charge of each judged edge, rising and falling apart, against a switched resistor and capacitor, and an edge past the hold.

The keeper margins, the lowest VDDL, the settled current and the turn-off figures come from the benches that signoff runs at tt and ss. ctest lc2_settle_original and lc2_settle_mended run the settled-current bench on both circuits at tt, 3.6 V and require the original to fail and the mended one to pass.

## Open cases

| case | measured | limit |
|---|---|---|
| lowest VDDL of the schematic at ss, -40 C | 0.491 V at 3.0 V, 0.481 V at 3.6 V | 0.48 V |
| on over opposing current at ff, 125 C, VDDL 0.50 V | 9.49 and 8.22 | at least 10 |
| chain margin at ss | 11 of 16 negative, -0.05 to -0.52 ns, every one on the falling node | positive |
| runts of 0.15 and 0.16 ns at ss, -40 C, 3.0 V leave the high node short of its rail | 2.65 to 2.67 V of 3.0 V after 1 ms | 90% of VDDH, 2.70 V |
| turn-off charge row under the planted cut | 0.070 and 0.111 pC, under the clean 0.27 to 0.34 pC | the delay row catches the cut |
| group at ss, -40 C | no result, and every group figure is from the original circuit | keeper margins of at least 10 |
| VKEEP beside switching 3.3 V signals | keeper over off 4.5 and on over keeper 1.93 at 5 um | at least 10 |

Each has a row in signoff/pending. The requirement of the settled-current sweep is met at every case and point (section Settled current).
