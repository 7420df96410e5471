# LC2 level converter

ovs_lc2_1 converts a VDDL signal (1.2 V core) to VDDH (3.3 V) with the limited-contention scheme of the section "Proposed Solution" of "LC2: Limited Contention Level Converter for Robust Wide-Range Voltage Conversion". The pull-downs fight only a weak keeper. Strong pulsed pull-ups and pull-downs finish each edge and are then disarmed by delay chains, so a slow corner or a low VDDL slows the converter down but does not make it fail. This note sizes the circuit for SG13G2 at schematic level with the kit's models, and compares it with the kit's sg13g2_LevelUp. The layout of ovs_lc2_1 comes later. ovs_keepbias, which biases the keepers, is drawn and signed off.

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
| delay chains, four hv inverters each | XMN11 to XMP24 | 0.3/1.0 | n1 to D1, n2 to D2 |
| output inverter | XMNO, XMPO | 1.0/0.45, 2.0/0.45 | n1 |

Every device but the input inverter is an sg13_hv device. Each node has its own chain of four inverters, so D1 follows n1 and D2 follows n2 after the chain delay. The pull-up of a node is armed while its own D is low and the pull-down while its own D is high. A state with n1 and n2 both low therefore arms both pull-ups, and the node whose pull-down is off rises (review case S1). The chains use 1.0 um gates. Two inverters of 0.45 um disarmed the pulsed pull-down of n1 before n2 had reached VDDH at ff and 125 C, and the converter oscillated. Two inverters of 1.0 um still disarmed the rising node before it completed at every ss point (section Timing).

The pull-down is 2.0 um wide because at ss, -40 C and VDDL 0.5 V an hv nMOS carries only about 1.5 nA per um, and n1 (about 19 fF) must fall by one pMOS threshold before the n2 pull-up takes over.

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
| benches/lc2.py keeper | keeper current into n1 at VDDH/2 and at 90% of VDDH, off current of the n1 pull-down with A at 0.12 V, on current of XMN1 at VDDL 0.50 V, with n2, D1 and D2 held by sources | signoff (rows lc2_keep_over_off, lc2_on_over_keep) |
| benches/lc2.py lowest-vddl | lowest VDDL at which Y converts, by bisection to 10 mV from 0.30 to 1.32 V, for ovs_lc2_1 or sg13g2_LevelUp | signoff (row lc2_lowest_vddl) and the study |
| benches/keepbias.sp | VDDH less VKEEP, the chain current, and the keeper current of ovs_lc2_1 fed from VKEEP at VDDH 3.0 and 3.6 V | signoff (rows keepbias_*) |
| benches/lc2_compare.py | the corner tables, the keeper hold and the comparison with sg13g2_LevelUp | the study |
| benches/lc2_timing.py | chain delay against edge completion, re-arm time, shortest pulses, settled VDDH current | the study |
| benches/lc2_group.py, benches/keepbias_study.py | group size and VKEEP wire, keeper current over VDDH | the study |

Each LC2 bench has ovs_keepbias on VKEEP, a 10 fF load on Y and A edges of 100 ps. The benches run ngspice with one thread in their own folder and fail on any ngspice error. A transient that stops on a time step too small is run again with the next of seven fixed sets of integration options, because the PSP models at these low currents converge under some sets and not others.

Converting means that Y settles within 10% of its rails within 10 us after each A edge. We state 10 us because an hv pull-down near 0.5 V carries about 1 nA per um at ss and -40 C, and the edges there take microseconds. The bench drives four A edges 12.5 us apart and judges all four.

Under signoff, the command benches take the corner's header and the netlist of ovs_lc2_1 that signoff gives. ovs_keepbias is taken from its schematic there, and its own rows judge its extracted netlist.

## Keeper margin and lowest VDDL

The keeper must carry at least ten times the off current of the opposite pull-down, with A at its highest low level of 0.12 V, and at most a tenth of the pull-down's on current at the lowest VDDL that we claim, 0.50 V. The first is taken with n1 at 90% of VDDH, where a node that has sagged to the limit of the criterion must be restored, and the second with n1 at VDDH/2, where the keeper fights hardest. The keeper carries up to 1.3 times less at 90% of VDDH, because drain-induced barrier lowering fades as its drain nears VDDH. With the 1.0 um keepers of the first sizing the margin there was 10.0 at tt, -40 C and 3.6 V, so the keepers are 1.2 um wide. The table gives both at every point of the keeper rows (R1) and at fs and ff at 125 C (S3), and the lowest VDDL of both converters. Made by `python3 benches/lc2_compare.py margins` on the schematic as committed. VDDL is the corner's own (tt 1.2 V, ss and fs 1.08 V, ff 1.32 V).

| process | temp (C) | VDDH (V) | keeper at VDDH/2 (nA) | keeper at 0.9 VDDH (nA) | off (nA) | on at 0.50 V (uA) | keeper / off | on / keeper | LC2 lowest VDDL (V) | LevelUp lowest VDDL (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 3.0 | 0.000707 | 0.000565 | 0.000047 | 0.0103 | 12.0 | 14,500 | 0.427 | 0.858 |
| tt | -40 | 3.6 | 0.00108 | 0.000827 | 0.000073 | 0.0129 | 11.4 | 11,900 | 0.412 | 0.866 |
| tt | 125 | 3.0 | 36.3 | 31.6 | 0.656 | 0.588 | 48.1 | 16.2 | 0.324 | 0.698 |
| tt | 125 | 3.6 | 47.1 | 40.2 | 0.854 | 0.658 | 47.1 | 14.0 | 0.316 | 0.706 |
| ss | -40 | 3.0 | 0.000174 | 0.000140 | 0.000011 | 0.000776 | 13.2 | 4,450 | 0.499 | 0.922 |
| ss | -40 | 3.6 | 0.000271 | 0.000208 | 0.000016 | 0.000969 | 13.1 | 3,570 | 0.483 | 0.930 |
| ss | 125 | 3.0 | 6.14 | 5.33 | 0.154 | 0.149 | 34.6 | 24.2 | 0.316 | 0.786 |
| ss | 125 | 3.6 | 8.04 | 6.82 | 0.200 | 0.169 | 34.1 | 21.0 | 0.308 | 0.794 |
| fs | 125 | 3.0 | 63.1 | 55.3 | 1.37 | 1.09 | 40.3 | 17.3 | 0.316 | 0.667 |
| fs | 125 | 3.6 | 81.7 | 70.4 | 1.79 | 1.21 | 39.4 | 14.8 | 0.308 | 0.682 |
| ff | 125 | 3.0 | 199 | 177 | 2.87 | 1.90 | 61.6 | 9.52 | 0.316 | 0.595 |
| ff | 125 | 3.6 | 252 | 221 | 3.74 | 2.08 | 59.0 | 8.25 | 0.316 | 0.611 |

We claim a lowest VDDL of 0.50 V, the highest result over these twelve points (0.499 V at ss, -40 C, VDDH 3.0 V). The kit's sg13g2_LevelUp needs up to 0.93 V in the same bench. The spec row lc2_lowest_vddl holds the converter to 0.50 V at tt and ss.

The keeper margin is least at -40 C, where junction leakage sets both the keeper and the off current. It is never under 11.4. The on current at 0.50 V is at least 14 times the keeper at tt and ss, but only 9.52 and 8.25 times at ff and 125 C, which stays open. The converter still converts there down to 0.32 V.

## Keeper hold

A long hold with A at 0.12 V (n1 side) and with A at VDDL (n2 side) checks that the keeper wins at the points where the pull-down leaks most (S3). Made by `python3 benches/lc2_compare.py hold`. Each hold lasts 20 times the time that the off current alone would take to pull the node down by 10% of VDDH, and at least 200 us.

| process | temp (C) | VDDH (V) | side | off current (pA) | hold (us) | least node (V) | greatest Y on the n1 side (mV) |
|---|---|---|---|---|---|---|---|
| fs | 125 | 3.0 | n1 | 1371 | 200 | 2.9988 | 0.14 |
| fs | 125 | 3.6 | n1 | 1787 | 200 | 3.5988 | 0.12 |
| ff | 125 | 3.0 | n1 | 2865 | 200 | 2.9991 | 0.13 |
| ff | 125 | 3.6 | n1 | 3740 | 200 | 3.5990 | 0.11 |
| ss | 125 | 3.6 | n1 | 200 | 700 | 3.5987 | 0.13 |
| fs | 125 | 3.0 | n2 | 219 | 400 | 2.9998 | |
| fs | 125 | 3.6 | n2 | 282 | 400 | 3.5998 | |
| ff | 125 | 3.0 | n2 | 454 | 200 | 2.9999 | |
| ff | 125 | 3.6 | n2 | 585 | 200 | 3.5999 | |
| ss | 125 | 3.6 | n2 | 33 | 3050 | 3.5998 | |

Every node stayed within 2 mV of VDDH. The hold was run with four inverters in each chain, and gave the same least nodes as with two.

## Comparison with sg13g2_LevelUp

Both converters drive 10 fF from A edges of 100 ps. The kit's netlist of sg13g2_LevelUp is included from the kit. Made by `python3 benches/lc2_compare.py edges`. Energy is the charge drawn from each supply over 5 us after the edge, times its voltage, less the leakage over that window and less C_L VDDH^2 on the rising edge. Leakage is taken at DC operating points. The current of ovs_keepbias is counted apart.

| corner | figure | ovs_lc2_1 | sg13g2_LevelUp |
|---|---|---|---|
| tt | delay, rise and fall (ps) | 465, 863 | 551, 637 |
| tt | slew of Y, rise and fall (ps) | 212, 211 | 187, 206 |
| tt | VDDH energy, rise and fall (fJ) | 476, 481 | 333, 335 |
| tt | VDDL energy, fall (fJ) | 10.2 | 24.4 |
| tt | VDDH leakage, A high and low (pA) | 1.11, 1.43 | 0.58, 1.19 |
| tt | VDDL leakage, A high and low (pA) | 27.3, 18.5 | 154, 170 |
| ss, 125 C | delay, rise and fall (ps) | 930, 1494 | 1328, 1254 |
| ss, 125 C | VDDH energy, rise and fall (fJ) | 398, 383 | 345, 281 |
| ss, 125 C | VDDH leakage, A high and low (pA) | 105, 132 | 41, 92 |
| ss, 125 C | VDDL leakage, A high and low (pA) | 231, 71 | 1761, 713 |

One ovs_keepbias draws 2.0 pA from VDDH at tt and 146 pA at ss and 125 C, shared by its group. At nominal supplies LC2 is faster on the rising edge and slower on the falling edge, whose path runs through the input inverter, XMN2 and the n1 pull-up. It draws about 43% more VDDH energy per edge at tt, most of it in the two chains of four inverters, and less VDDL energy and leakage. Its advantage is the lowest VDDL, not speed or energy at 1.2 V. The figures of this section were checked against a circuit with known delay, slew, energy and leakage (ctest lc2_compare_check).

## Timing

Each chain must hold its node's pulsed devices armed until the edge has completed, that is until n1 and n2 are both within 10% of their final rails. The table gives, at ss, the chain delay (node at VDDH/2 to its D at VDDH/2) less the time from the node at VDDH/2 to completion, for the smaller of the two chains. Made by `python3 benches/lc2_timing.py edges --process ss --temp T --vddh VH --vddl VL`.

| VDDL (V) | VDDH (V) | temp (C) | A rise: completion (ns) | A rise: margin (ns) | A fall: completion (ns) | A fall: margin (ns) |
|---|---|---|---|---|---|---|
| 1.08 | 3.0 | -40 | 1.30 | +0.14 | 1.55 | -0.20 |
| 1.08 | 3.6 | -40 | 1.27 | +0.15 | 1.47 | -0.17 |
| 1.08 | 3.0 | 125 | 1.82 | +0.48 | 2.08 | +0.01 |
| 1.08 | 3.6 | 125 | 1.77 | +0.44 | 1.98 | +0.01 |
| 0.60 | 3.0 | -40 | 288 | +0.37 | 255 | +0.15 |
| 0.60 | 3.6 | -40 | 189 | +0.27 | 169 | +0.06 |
| 0.60 | 3.0 | 125 | 18.1 | +0.77 | 16.4 | +0.47 |
| 0.60 | 3.6 | 125 | 15.7 | +0.59 | 14.4 | +0.31 |

The two negative margins are on the falling node n2 at -40 C, which XMN2 holds down statically and finishes without contention. With two inverters in each chain the margins were -0.13 to -0.58 ns at every ss point, and at -40 C the falling edge did not complete within 10 us.

The shortest pulse on A is the one after which the opposite edge still has the settled delay within 5% (S4). Made by `python3 benches/lc2_timing.py rearm --pulse P`.

| corner | chain delay (ns) | shortest high pulse (ns) | shortest low pulse (ns) |
|---|---|---|---|
| tt, 3.3 V, 25 C, VDDL 1.2 V | 0.94 to 0.97 | 1.43 | 1.64 |
| ss, 3.0 V, 125 C, VDDL 1.08 V | 1.55 to 1.69 | 2.54 | 2.77 |

## Settled current

After VDDH ramps from 0 V in 10 us with A high, and after single low pulses on A from the settled state, only keeper current may flow (S1). A result passes when the converter's own VDDH current is at most ten times the greater of the keeper current and the off current of the pull-downs. Made by `python3 benches/lc2_timing.py ramp --wait 1e-3` and `python3 benches/lc2_timing.py pulses --wait 1e-5`.

| case | corner | result |
|---|---|---|
| VDDH ramp, 1 ms after | tt, 3.3 V, 25 C | passes, 1.1 pA |
| VDDH ramp, 1 ms after | ss, 3.0 V, 125 C | passes, 0.10 nA |
| VDDH ramp, 1 ms after | ss, 3.6 V, -40 C | fails, 11.4 uA with n2 at 2.41 V |
| VDDH ramp, 1 ms after | ss, 3.0 V, -40 C | fails, 24.9 uA with n2 at 1.57 V |
| low pulses of 0.39 to 4.4 ns, 10 us after | tt | passes, at most 15 pA |
| low pulses of 0.20 and 0.28 ns, 10 us after | tt | fails, 13.7 and 47.0 uA with n2 at 2.15 and 1.64 V |

The failures are one state. The rising node n2 passes the trip point of its chain's first inverter and is disarmed before it reaches VDDH, during a ramp because VDDH keeps rising, and after a runt because the pulse ends early. n2 then stays in mid-rail, where XMU1 (gated by n2) and XMA1 (armed by D1 low) drive n1 against XMN1. Only the keeper charges n2, which takes about 10 us at tt and 10 to 100 ms at ss and -40 C, where the keeper carries 0.2 pA. A high runt strands n1 in the same way (review finding L1). Four inverters in each chain mend the tt ramp, but not the cold corner. A chain threshold above the turn-on point of the opposite pull-up would mend it on the rising node but arm the pull-up of a falling node while the opposite pull-up is still on, which at low VDDL the weak pull-down cannot win. This case stays open in signoff/pending.

We tried one such threshold on a copy of the schematic, given to the same benches in place of the committed one: the first inverter of each chain with a pMOS of 1.0/0.45 and an nMOS of 0.3/4.0. It mended the ramp at ss and -40 C (4.9 pA at 3.6 V and 0.6 pA at 3.0 V, 1 ms after), but runts of 0.20 to 0.39 ns at ss, -40 C and 3.6 V still left 2.7 to 21.5 uA 1 ms later, a runt of 0.20 ns at tt left 7.0 uA, and the lowest VDDL at ss, -40 C and 3.0 V rose to 0.507 V. We did not take it.

## Keeper bias and group

The keeper current of one converter, fed from VKEEP into a node at VDDH/2, moves at most 1.56 times between VDDH 3.0 and 3.6 V at tt and ss and -40, 25 and 125 C. A plain chain of five diode-connected hv nMOS sized to the same current at tt and 25 C moves 4.6 to 17.4 times. Made by `python3 benches/keepbias_study.py`.

| process | temp (C) | keeper at 3.0 V (pA) | keeper at 3.6 V (pA) | ratio | chain at 3.3 V (pA) | plain chain ratio |
|---|---|---|---|---|---|---|
| tt | -40 | 0.705 | 1.09 | 1.54 | 0.012 | 17.4 |
| tt | 25 | 113 | 165 | 1.47 | 2.0 | 9.34 |
| tt | 125 | 36,280 | 47,130 | 1.30 | 658 | 4.60 |
| ss | -40 | 0.175 | 0.273 | 1.56 | 0.005 | 13.0 |
| ss | 25 | 10.5 | 15.4 | 1.47 | 0.32 | 8.81 |
| ss | 125 | 6,143 | 8,038 | 1.31 | 163 | 4.72 |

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

We state a group of 8 converters on one ovs_keepbias, over a VKEEP wire of at most 2000 um with a VDDH track on each side. The block step must route VKEEP so. The runs at ss and -40 C, made with the first sizing (1.0 um keepers and two inverters in each chain), did not give a result: the transient started with VKEEP 115 mV below VDDH against 313 mV at its operating point, where the chain carries 5 fA, and several runs stopped on a time step too small. A DC run of ovs_keepbias with 16 and with 64 converters at ss, -40 C and 3.6 V gives 0.320 and 0.313 V below VDDH, so the loading of the keepers is not the cause. This case stays open.

## Checks of the benches

Every kind of figure in this note that signoff does not simulate again is measured once more on a circuit whose answer follows from a closed formula, with the same functions that the study calls, and compared with that calculation:
- ctest lc2_compare_check: delay, slew, energy per edge and leakage;
- ctest lc2_timing_check: chain delay, edge completion and margin, shortest pulse, settled current, and the node capacitance, off current and least node of the hold;
- ctest lc2_group_check: the wire's resistance and capacitance read from the kit's files, and the VKEEP step and recovery;
- ctest keeper_current_check: the keeper current of benches/keepbias.sp against a lone keeper.

The keeper margins and the lowest VDDL come from the benches that signoff runs at tt and ss.

## Open cases

| case | measured | limit |
|---|---|---|
| VDDH ramp at ss, -40 C leaves n2 in mid-rail | 11.4 and 24.9 uA 1 ms after | keeper current |
| low runt of 0.20 to 0.28 ns at tt | 13.7 to 47.0 uA 10 us after | keeper current |
| on over keeper at ff, 125 C at VDDL 0.50 V | 9.52 and 8.25 | at least 10 |
| group at ss, -40 C | no result | keeper margins of at least 10 |
| VKEEP beside switching 3.3 V signals | keeper over off 4.5 and on over keeper 1.93 at 5 um | at least 10 |
| falling-edge chain margin at ss, -40 C, VDDL 1.08 V | -0.20 and -0.17 ns | positive |

Each has a row in signoff/pending.

