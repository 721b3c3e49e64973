# DCO design failures

dco_core is a four-stage pseudo-differential ring of starved inverters (16/10 µm at twice minimum length), with a cross-coupled inverter pair on each stage at 18 % and 14 % of the main devices. One always-on header and footer starve the ring lightly (68 mV and 15 mV near 600 MHz at tt). The PVT, ACQ and TRK banks are cap_cmim units whose bottom plate a pmos switch ties to vdd. The switch gate is the code bit itself, so a 1 opens the switch and removes the unit. Each PVT plate also has a 0.15/0.7 µm nmos to vss with the same bit on its gate (two on the 290 fF units of bit 4), which holds an off plate centred on vss. Each ACQ and TRK plate has a minimum pmos clamp to vss, whose gate is the NAND of the code bit and en. While the unit is off and the ring runs, the clamp pulls the top of the plate's swing down to about |Vtp| within a few ns, and while the unit is on or en is low it is off, so that every off plate leaves vdd from above, whether its unit was switched off while the ring ran or at the start. An ACQ unit is one 5.9 fF cap_cmim (1.93 µm). A TRK unit is two minimum cap_cmim in series, with the switch across the lower one. Bits 0 to 2 of each bank sit on seven different ring nodes (PVT on n2, then n0 and p1, then p0, n1, p2 and n; ACQ and TRK on p2, then p1 and n1, then p0, n0, n2 and n), and every higher bit is spread evenly over all eight. With en low, the pull-up of p0 and the pull-down of n0 are cut, p0 is held low and n0 high, and the ring rests with every node at a rail and under 0.1 µA of leakage. The p0 side is released by en_b and the n0 side by en_d one fast inverter later. The first tap edge follows the rise of en by 1.75 ns with every code at 0 (ad hoc tt run). dco_buf squares the tap with a latched input pair and drives ckv and ckv_d through two equal chains. Junction areas and perimeters come from the kit subcircuit, which computes them from w and ng when as is 0 (pre_layout).

The wire loads of the ring nodes follow a floorplan in which each node runs along its own row of four PVT, four ACQ and eight TRK unit sites at 11.5, 3.2 and 3 µm pitch (83 µm), plus 22 µm to its driver, the next stage and the latch. A row with fewer units keeps dummy sites so that the eight rows match, which gives every ring node 105 µm (15.75 fF). The eight rows are stacked, so each code line runs 100 µm (15 fF) down the bank.

Figures below are schematic, from the dco bench (`signoff sim signoff/adpll.toml dco`) unless an item names an ad hoc run of dco_core alone. The ring bench (`signoff sim signoff/dco_core.toml ring`) measures dco_core alone for its own configuration. It loads the taps with the dco level itself, so the whole dco_buf and the 10 µm tap wires are in place, and it takes the band ends from the differential tap as the dco bench does.

## Bank bits on a subset of ring nodes

The first banks put each bit on one stage pair, with PVT bit 4 on two stages only. In ad hoc tt runs the ACQ bank fell from 583.66 MHz at acq 15 to 583.03 MHz at acq 16, and TRK stepped 913 kHz from 31 to 32 against about 200 kHz elsewhere. The unevenly loaded stages gave the ring nodes different delay sensitivities, so units of equal size moved the frequency by different amounts. Bits 0 to 2 now sit on seven different nodes and every higher bit is spread evenly over all eight, which gave 183 kHz at the TRK carry and a rising ACQ carry in the next run.

## Floating differential bank units

To halve the switch count, PVT and ACQ units were tried as a series pair between the two rails of a stage, with the pmos switch joining the two bottom plates. The banks had no effect (756 MHz at all codes 0 against 766 MHz at all codes 1, ad hoc tt run). The floating plates settled near 0 V in the operating point, so a pmos with its gate at 0 V never turned on. The units went back to single-ended caps with a pmos to vdd.

## TRK step above 200 kHz

With a 0.3 µm TRK switch the step was 209 to 231 kHz at 600 MHz, scaled with f² from ad hoc tt runs at 467 and 538 MHz. The switch junction adds to the lower capacitor of the series pair, so widening the switch shrinks the step without a third capacitor. A 2 µm switch gave 166 kHz, and with the 26/13 µm ring a 1.2 µm switch gave 176.3 kHz at tt.

## Duty of the first buffer

The first dco_buf had single-ended input inverters with a weak latch, and ckv_d passed through one stage more than ckv. Driven by recorded tap waveforms at tt, ckv had 53.3 % duty and ckv_d 44.0 %. The tap rails themselves had 46 % and 54 % because the low bank bits load p and n unequally, and the weak latch let each side follow its own rail. The latch was made as strong as the input pair, ckv and ckv_d now come from two equal chains on one latch output with a matching dummy on the other, and the input pmos was widened to 2.5 µm, which gave 50.6 % at tt. With the 16/10 µm ring the duty is 51.7 % at tt, 53.3 % at ss and 49.2 % at ff.

## Current in the stopped state

With the header and footer gated by en and hold devices on p0 and n0, the stopped ring still drew 0.36 mA 40 ns after en fell, with several nodes at mid-rail (ad hoc tt run). The floating rails let current run from the n0 pull-up through the inverters to the p0 pull-down. The header and footer are now always on, and only the p0 pull-up and the n0 pull-down are cut by series devices three times wider than the inverter, which leaves 0.1 µA.

## Noise on ckv crossings

Steps first came from ckv crossings. A ckv edge spans two or three time steps at 50 steps a period, so each crossing carried up to a few ps of interpolation error (560 ppm rms, 1700 ppm worst, at tt), while one TRK step is about 300 ppm. A tighter reltol cured it but doubled the CPU time. The bench now takes band overlaps and steps from the crossings of the differential tap p − n in the same runs (about 0.1 ps), and keeps ckv for fmin, fmax, power and duty.

## Range at the corners

The first ring reached 231.6 to 530.9 MHz at ss_1v14_125c and 533.6 to 1063.6 MHz at ff_1v26_m40c, a spread of −30 % and +45 % about tt against the 10 to 20 % that the plan assumed. Most of the slow-corner loss came from the starving, whose drop grows at 1.14 V and 125 °C: doubling the header and footer alone raised the top of dco_core from 534.9 to 609.6 MHz in an ad hoc ss run. The header and footer were doubled, the latch was weakened from 25 % to 19 % of the main inverter, and the PVT bank was enlarged to 290 to 910 MHz at tt. The corners then gave 185.3 to 636.4 MHz (ss) and 444.0 to 1270.6 MHz (ff), which met the specification's rows but left ff 17 MHz short of the 427 MHz design margin.

## Top at the slow corner

The ring above gave 636 MHz at ss_1v14_125c with all codes at 1, and an extracted ring runs at 0.45 to 0.8 of its schematic frequency. Ad hoc ss runs with 0, 15 and 30 fF of wire on every ring node gave 677.9, 636.2 and 599.2 MHz, so a node carried about 243 fF and layout could add only about 13 fF before the top fell below 600 MHz. The aim became at least 760 MHz at ss with the floorplan wire loads, with the bottom at ff_1v26_m40c kept at or below 450 MHz. The attempts below are ad hoc runs of dco_core with its buffer and the tap wires of the dco level, quoted as the ss top and the ff bottom.

| Change | ss top (MHz) | ff bottom (MHz) | tt power (mW) |
|---|---|---|---|
| ring as above | 636.2 | 444.3 | 2.90 |
| ring 1.5 times wider | 517.8 | 447.9 | |
| ring and header 1.5 times wider | 557.5 | 484.9 | 3.60 |
| header and footer 3 times wider | 715.6 | 505.2 | 3.43 |
| header and footer 20 times wider | 759.3 | 539.4 | 3.74 |
| latch at minimum length, same width | 689.3 | 469.3 | |
| main pmos 20 µm | 714.2 | 465.7 | 2.97 |
| main pmos 16 µm, latch 3.2/2 µm | 784.7 | 468.5 | 2.86 |
| main 16/10 µm, latch 3.2/1.6 µm | 780.1 | 439.5 | 2.66 |
| main 16/10 µm, latch 2.8/1.4 µm, 16 fF wire | 789.4 | 442.3 | 2.64 |

A wider ring ran slower, because the header and footer dropped more of the supply and the ring's own gate and drain load grew with it. A stronger header raised the top and the bottom alike, at the cost of power, so it left the ratio of the two where it was. The ring's self-load set the top, and the narrow 1.6 to 1 pmos ratio cut it most for the drive that it lost. The ring was made 16/10 µm with a 2.8/1.4 µm latch, all at 0.26 µm, and the PVT bank was kept at 31 units of 145 fF, which now spans 289 to 1130 MHz at tt. The narrower ring carries less charge at 600 MHz, so the ACQ unit went from 2.0 to 1.95 µm and the TRK switch from 1.2 to 3 µm to keep the steps under 1.25 MHz and 200 kHz. The dco bench gives 786.5 MHz at ss and 442.4 MHz at ff with 2.72 mW at tt.

## Band overlap after the wider PVT range

The wider range lowers the band overlap from 38.6 % to 31.1 % at tt (dco bench), because the PVT step grew by 11 % (25.7 to 28.6 MHz when scaled to 600 MHz) while the ACQ and TRK ranges are held by their step limits. A 40 % overlap would need ACQ and TRK ranges about 15 % wider, which the 1.25 MHz ACQ step does not allow. Moving PVT bit 0 from n2 to p0, the most sensitive node, to even out the carries lowered the overlap to 27.1 % (ad hoc tt run of the dco bench deck), because bit 0 then outweighed its share of bit 1, so bit 0 stayed on n2.

## Ring that did not start at the fast corner

With the narrower ring the dividers bench at ff_1v26_m40c gave no ckv_d edge at the top codes. Its en comes from a kit buffer, whereas the dco bench drives en through 100 Ω with a 50 ps edge. The n0 side was released by en itself and the p0 side by en_b, which the 2/1 µm inverter drove about 1 ns later. By then the edge from n0 had gone round the ring, p0 never rose, and the ring settled with p0 and n0 both low, a common-mode state that the latch cannot break. In ad hoc ff runs through 100 Ω the ring started with a 0.3 ns edge on en and stopped starting at 1 ns, whereas the previous ring still started at 1 ns. The n0 side now takes en_d from a second inverter on en_b, and both inverters are 4/2 µm. The ring starts with edges of 0.05 to 3 ns at the top codes at tt, ss and ff and at the bottom codes at ss and ff, and with the kit buffer, and the stopped ring draws 0.07 µA (ad hoc tt run). The dividers bench now counts without error at all three corners.

## Ring powered up enabled

In the transistor loop run at tt the narrowed ring, powered up from 0 V with en already high, never oscillated: p and n sat at 37 mV and dco_core drew 2 mA (loop bench, schematic). With en high from the start the hold devices never set p0 low and n0 high, and the ring settled in the common-mode state that the latch cannot break. The ring is not changed. RESET holds the DCO off until the supplies are up, and the loop bench's co-simulation does the same until the first reference edge (doc/failures/loop.md). Whether the ring can be made to leave that state by itself has not been studied.

## Uneven TRK steps at the carries

At tt (pvt 18, acq 15) trk 32 to 37 stepped by 107.8, 99.4, 108.0, 173.6 and 108.1 kHz on the schematic, so the carry into bit 2 was 1.6 times its neighbours. An ad hoc run of the dco level gave 109.5 kHz from 32 to 33 and 174.0 kHz from 35 to 36. The loop model's code table held trk 0, 16, 32, 48 and 63 only and could not show it, and in the transistor loop run that step moved the model comparison's error from 7.6 to 14.8 %. TRK bit 0 then sat on n, bit 1 on n1 and p2, and bit 2 on p1, n2, p and n0.

The ring nodes do not load the frequency equally, and the pattern moves with the PVT code. In ad hoc runs of the dco level, 8 fF added to one node at a time lowered the frequency at pvt 18 (tt) by 1289 kHz on n1 up to 1617 kHz on p1, 0.90 to 1.13 of the mean over the eight nodes. A TRK unit added beside it moved the frequency by 0.31 to 0.32 of the 8 fF figure on every node, so a unit weighs what its node weighs. Over pvt 16 to 23 at tt, 24 to 31 at ss_1v14_125c and 8 to 15 at ff_1v26_m40c, which cover every pattern of PVT bits 0 to 2 around each corner's sweep band, a node weighed 4 to 16 % less while a 145 fF unit of those bits was connected to it than while it was not, and p0, whose pull-up runs through the en gate device, stayed 0 to 17 % above the mean. At pvt 18, bit 2 weighed 4.23 units and bits 0 and 1 together 2.74, hence the carry.

The off switch plays a small part. A unit whose switch is off leaves its lower plate floating at the charge it had with the ring at rest, so units on nodes that rest high weighed about 3 % more than units on nodes that rest low. The wire loads are equal by construction.

Every placement of bits 0 to 2 on seven of the eight nodes was scored with those 24 sets of node weights, taking a unit's weight from its node and the higher bits at the mean. The old placement scored a worst TRK step spread of 0.63 LSB at tt, 0.93 at ss and 0.46 at ff, and its sweep of all 64 codes in the tt sweep band (pvt 21, eleven periods a code) measured 0.169 where the score was 0.173. Bit 0 on p2, bit 1 on p1 and n1, and bit 2 on p0, n0, n2 and n (nothing on p) gave 0.14, 0.16 and 0.11. The ACQ bank had the same fault, with its largest step scored at 1.40 times the mean at tt (1.65 over the corners) and its least at 0.29, and it takes the same placement, which scores 1.11 at tt, 1.17 over the corners and at least 0.85.

With that placement and every code swept, the largest ACQ step in the tt sweep band was 1.357 MHz, against 1.185 MHz from the eight codes that the bench swept before. The steps rise by 13 % from acq 0 to acq 31 at tt (21 % at ss) because the frequency rises with the code, so even steps still ran over 1.25 MHz near acq 31. The ACQ unit was first taken from 1.95 to 1.86 µm (6.0 to 5.5 fF), which lowered the band overlap from 31.2 to 25.3 % at tt. The dco bench then gave, on the schematic with one run a corner:

| Corner | TRK step spread | TRK step (kHz) | ACQ step, least to largest (MHz) | Band overlap |
|---|---|---|---|---|
| tt | 0.149 LSB | 129.9 to 167.6 | 0.915 to 1.229 | 25.3 % |
| ss_1v14_125c | 0.143 LSB | 208.7 to 268.4 | 1.409 to 2.020 | 24.9 % |
| ff_1v26_m40c | 0.140 LSB | 77.7 to 101.1 | 0.586 to 0.737 | 24.7 % |

That unit was then set back to 1.95 µm (Open items below), and with it the dco bench gave 0.133, 0.144 and 0.121 LSB of TRK step spread, least ACQ steps of 0.995, 1.516 and 0.648 MHz and band overlaps of 31.2, 30.8 and 30.7 % at tt, ss_1v14_125c and ff_1v26_m40c (schematic, one run a corner). The remaining spread is the bit 0 unit on p2 against the pair on p1 and n1 (at tt the steps from even codes are about 158 kHz and the carries into bit 1 about 133 kHz) and the tap's timing noise, about 0.05 of a TRK step rms a code with three periods measured.

## Code table against the DCO in the loop

The code table was measured on a deck that held the DCO on ideal supplies, drove its codes from ideal sources, loaded ckv and ckv_d with one sg13g2_inv_2 each and started from the operating point. In the loop the ring ran −757, +703 and −1573 kHz off that table at tt, ss_1v14_125c and ff_1v26_m40c, which is 5, 3 and 17 TRK steps (in-place run of the loop bench in the CI pass of revision 432ed09; a scratch driver that calls `dco_codes.find_codes` and `loop.in_place` as the bench does gave the same −756.5 kHz at tt). Scratch decks of the DCO at the loop's codes, each with one part of the loop's surroundings added, sorted the difference out. They were run ad hoc on the schematic at tt with pvt 21 and acq 16, and each frequency is taken from the ring taps over 25 to 40 ns.

| Deck | trk | Frequency (MHz) | Change (kHz) |
|---|---|---|---|
| table deck: operating point, ideal supplies and sources, 57.5 steps a period | 32 | 600.499 | |
| powered up from zero, en after the supply ramp | 32 | 601.608 | +1109 |
| the same at 50 steps a period, as in the transistor deck | 32 | 601.374 | −234 |
| powered up, with kit buffers on the code pins and en | 32 | 601.608 | 0 |
| powered up, with the next stages on ckv and ckv_d | 32 | 601.610 | +2 |
| powered up, with every supply through 1 nH, 0.5 Ω and 100 pF | 32 | 600.572 | −1036 |
| powered up, package, the next stages against inverters | 28 | 599.861 against 599.928 | −67 |
| the loop's surroundings at 50 steps, codes held from power-up | 28 | 599.623 | |
| the same, codes stepped from pvt 16, acq 16, trk 32 at 15.8 ns | 28 | 599.158 | −465 |
| the same without the package's 1 nH | 28 | 599.068 | −90 |
| the loop itself, transistor deck cut to 40 ns | 28 | 599.227 | |

KLU left the frequency unchanged to 0.1 kHz. The table runs also read the ring in its first 12 ns, while it was still 0.1 to 0.2 MHz fast. Three causes make up the offset. The package drops vdd_dco by 1.1 mV under the ring's 2.3 mA at tt, and the ring loses about 0.9 MHz a millivolt. The transistor deck takes 50 time steps a 600 MHz period where the table took 57.5, and trap reads a ring about 0.23 MHz slower at 50 (0.22 MHz at ff_1v26_m40c, ad hoc runs). And the bottom plate of a bank unit whose switch is off floats, so its level is set by its history.

The plate of an off unit is held only by its capacitor to the ring node and by the junction and leakage of its switch. Powered up from zero, a unit that is off from the start swings its plate between about 0 V and vdd (0.03 to 1.13 V at tt). At the operating point with en low, the plates sit at vdd, and those on ring nodes that the stopped ring holds low are driven above vdd by the first swings until the switch conducts backwards, which leaves them swinging from 0.42 to 1.54 V. A unit switched off while the ring runs starts from vdd too, so it should end in one state or the other as its node was high or low at that moment (not probed). The higher plate leaves less reverse bias on the switch junction, so the unit loads the ring more: with every plate low the ring at pvt 21, acq 16 and trk 32 ran 1.1 MHz faster than with half of them high. In the loop deck the logic holds the sequencer's reset codes (pvt 16, acq 16, trk 32) until the release at the first fall of ckr after 5 ns (15.7 ns at tt), and only then loads the preset, so the units that the preset turns off have half their plates high, while those off since reset keep theirs low. This is the likely reason, rather than logic_io's cells, why a reduced deck with its codes held from power-up read 1.2 MHz above the loop at ss_1v14_125c (loop design failures, "Offset of a reduced deck at the slow corner"); that deck was not rerun. At 125 °C the switch leakage is far larger and may move the plates within a run; neither that nor the drift of the ss ring over the transistor run was checked.

A table deck that holds the DCO as it sits in the loop was built and run: edge_aligner with its en low and ref_buf on ckv, vpa_div8 and post_div counting on ckv_d with clk_out into 200 fF of MIM, the wires of the analog top, the codes and en from sg13g2_buf_1 on vdd_logic, every supply through the package, and each run powered up from zero, enabled at the reset codes and stepped to the point's codes at 5 ns while the ring runs, with the waveforms kept from 10 ns on. Against that table the in-place offset came out as follows (loop bench's code search and in-place run called from a scratch driver, schematic; direct means against the table's own run at the held code, where dco_offset_khz interpolates the table between trk 16 and 32).

| Corner | TRK step (kHz) | dco_offset_khz before | with the loaded deck | in TRK steps | against the direct run | the transistor deck at 57.5 steps, against the direct run |
|---|---|---|---|---|---|---|
| tt | 154.2 | −756.5 | −374.2 | −2.43 | −234 kHz | +9 kHz |
| ss_1v14_125c | 245.9 | +703.3 | −602.3 | −2.45 | −350 kHz | −70 kHz |
| ff_1v26_m40c | 92.5 | −1572.9 | −200.0 | −2.16 | −225 kHz | −29 kHz |

The offset left with the loaded deck is mostly the transistor deck's time step: the same in-place runs at 57.5 steps a period agreed with the table's runs at the held code to 9, 70 and 29 kHz, 0.06, 0.29 and 0.32 TRK steps. The rest of dco_offset_khz came from the interpolation across the carry into trk bit 5 (TRK_LIST of the loop bench's code search has no 31): at tt the table's run at trk 31 gave 599.912 MHz where the line between trk 16 and 32 gives 600.053 MHz.

The loaded deck was not kept. The dco bench at tt took 1,583 s of user time against 192 s, because the next stages and the 10 ns before each run's waveform each more than double a run, and the model bench's table runs, the loop bench's code search and the ACQ fault's reruns of the dco bench would pay the same factor, far beyond the CI budget of 240 CPU-minutes. It also carried the history of the loop's preset into the table, with a step that the bank does not have: at the reset codes a unit of the top bit that is off since power-up keeps its plate low, so at tt the TRK step from 31 to 32 read 306 kHz against 166 kHz. The dco bench and the model's tables therefore still run the DCO on ideal supplies and sources, and the loop bench presets trk from its in-place run, which holds the loop's own history. That offset is listed in signoff/pending (dco_table_loads).

The fix belonged in dco_core, and is described in the next section.

## Drift of the ring from the floating plates of the PVT bank

In the transistor runs of the loop the ring ran faster as the run went on, most at ss_1v14_125c, so that the loop held a standing phase error of 1.5 steps there. The DCO alone (dco_core and dco_buf on ideal supplies, codes from pvt 16, acq 16 and trk 32 to the loop's preset at 15.7 ns, 500 ns, ad hoc runs on the schematic) showed the same drift, and located it:

| Case at ss_1v14_125c | 20 to 50 ns | 80 to 110 ns | 460 to 490 ns |
|---|---|---|---|
| preset pvt 28, acq 15, trk 27 | 599.641 MHz | 599.926 MHz | 600.389 MHz |
| the same, codes held from power-up | 599.702 MHz | 600.049 MHz | 600.522 MHz |
| every unit on (codes 0) | 184.904 MHz | 184.904 MHz | 184.904 MHz |
| every PVT unit off, ACQ and TRK on | 683.422 MHz | 683.693 MHz | 684.121 MHz |
| PVT on, every ACQ and TRK unit off | 192.098 MHz | 192.105 MHz | 192.114 MHz |

The drift is a slow relaxation of the bottom plates of off PVT units, the same from either code history, and it grows with temperature (+0.25 MHz over the same 440 ns at tt, +0.09 MHz at ff_1v26_m40c). A PVT unit is 145 fF against a few fF of switch junction, so its plate follows the full swing of its node, and the plate settles between the leakage of the switch (towards vdd) and the switch and its junction conducting whenever the plate rises above vdd. At 125 °C that takes microseconds. The ACQ and TRK plates swing far less and drifted by under 0.01 %.

Three weak paths were tried on every plate (77 switches) and then on the PVT plates alone:

| Path on each plate | R at ss / ff | Ring at the preset, ss (80 to 460 ns) | Settled by |
|---|---|---|---|
| pmos 0.15/8 µm to vdd, gate at vss | 900 / 400 kΩ | 569.4 to 567.3 MHz (−30 MHz) | not within 500 ns |
| nmos 0.15/8 µm to vss, gate the code bit | 290 / 110 kΩ | 562.8 to 559.5 MHz (−40 MHz) | 300 ns |
| nmos 0.15/2 µm, PVT only | | 597.0 to 597.1 MHz | 80 ns |
| nmos 0.15/1 µm, PVT only | 36 / 14 kΩ | 602.03 to 602.12 MHz | 60 ns |
| nmos 0.15/0.5 µm, PVT only | | 603.7 to 603.8 MHz | 40 ns |

The long devices failed on their own channel: 0.15 by 8 µm of inverted gate puts about 11 fF on a plate whose junction is a few fF, so every off unit stayed half on. The pull-up also held the plate where the switch conducts backwards on every swing. An nmos of 0.15 by 1 µm to vss, with the PVT bit on its gate, is now on every PVT plate. It is off while the unit is on, so it draws no static current. It pulls an off plate to vss within about 45 ns at ss and 15 ns at ff, and the drift left is +0.09 MHz over 380 ns at ss (0.35 of a TRK step) and +0.02 MHz at ff. A plate held low leaves more reverse bias on the switch junction, so the off unit is lighter and the ring at the loop's preset runs about 2 MHz faster at ss. The 0.5 µm device settles faster but doubles the loss that the pull-down puts on the node. At tt the dco bench then gave band_overlap 29.2 % (31.2 % before), trk_step_spread 0.150 LSB and power 2.770 mW against 2.705 mW (signoff sim, schematic). The plates still move for the first 45 ns after a PVT code changes while the ring runs, so the loop bench now reads the ring in place from 60 to 80 ns.

## Codes stepped while the ring runs

Stepping the codes inside one transient would save the start of the ring for every code. The 64 TRK codes at pvt 21 and acq 16 were run that way at tt, once from 0 up to 63 and once from 63 down to 0, with 50 ps code edges every six periods and each frequency read from the tap over three periods from the first edge 1.6 periods after the step (ad hoc runs on the schematic, at the time step of the bench's trk 0 run for every code). Against the dco bench's fresh starts the codes read 0 to 262 kHz low going up and 7 to 271 kHz low going down, up to 1.8 mean TRK steps of 151 kHz, and the TRK step spread came out at 1.62 and 1.80 LSB against 0.133. Fresh starts of all 64 codes at that one time step read 40 kHz below to 9 kHz above the bench, so most of the difference comes from the order of the codes. A unit that is switched off while the ring runs keeps a plate level set by its node at that moment (Code table against the DCO in the loop), which a fresh start never sees. The bench then kept a fresh start from en for every code. Since the plates are held, it takes its steps on codes stepped while the ring runs (Tables as the loop sees the DCO).

## Floating plates of the off ACQ and TRK units

The bottom plate of an off ACQ or TRK unit had no path but its switch. A unit switched off while the ring ran kept the level that its node had at that moment, either swinging down from vdd or pushed above vdd until the switch conducted backwards, and the junction of the switch on the plate loaded the ring by that history. A fresh start saw a third state, since the plates sat at vdd with the ring stopped. After trk's top bit toggled in the loop the ring ran 70 to 106 kHz below its table.

A linear pull cannot serve these plates. To leave a plate of 5 to 7 fF floating at 600 MHz its resistance must be well above 1/(ωC), 38 to 53 kΩ, and to settle within 20 ns at ss it must stay under about 1 MΩ. An nmos of that value at ss is about 0.15 by 28 µm and puts tens of fF of channel on the plate (0.15 by 8 µm already put 11 fF), and an rhigh resistor of 0.5 to 1 MΩ at 0.5 µm width is 180 to 370 µm long. A rectifying clamp avoids both. A minimum pmos from the plate to vss, with its gate low only while the unit is off, conducts only while the plate rises above about |Vtp|, so it pulls the top of the swing down from vdd within a few ns and adds a p+ junction that the swing below vss reverse-biases. Its residue is a subthreshold creep of the level that lasts microseconds at tt and ff.

### Measurement

The runs below are ad hoc transients of the dco level on the schematic with vdd_dco through 0.5 Ω and 100 pF of cap_cmim, ckv and ckv_d each loaded by an sg13g2_inv_2, trap with a 33.33 ps maximum step, and code bits from PWL sources through 100 Ω with 50 ps edges. The frequency is taken from the rising crossings of the tap p − n. Linear interpolation of those crossings at this time step gave 0.08 to 0.12 mean TRK steps rms on a 5 ns reading of a settled ring, which is too coarse for a 0.25-step limit, so each crossing is taken from a cubic through the four nearest points (0.03 to 0.04 steps rms). A stepped run holds its first code for 200 ns and then steps every 20 ns, reading each code over the whole periods in the last 5 ns of its hold. A fresh start runs from the operating point with en low and is read in the same way 195 to 200 ns after en, because the PVT plates of a fresh start settle only after 60 ns at ss (below). The bands are pvt 21, 28 and 10 at tt, ss_1v14_125c and ff_1v26_m40c, and the sample of fresh starts is trk 0, 1, 2, 3, 7, 8, 15, 16, 31, 32, 33, 47, 48, 62 and 63 at acq 16 and acq 0, 1, 7, 8, 15, 17, 30 and 31 at trk 32.

### Alternatives

Each clamp was first judged by one move while the ring runs, trk 31 to 32 (bit 5 off, 32 units) and acq 15 to 16 (bit 4 off, 16 units), after 100 ns at the first code, read 15 to 20 ns after the move against a fresh start at 395 to 400 ns, in mean TRK steps.

| Off-plate path | tt, trk / acq | ss, trk / acq | ff, trk / acq |
|---|---|---|---|
| none (the cell before) | −0.58 / −0.47 | −0.62 / −0.48 | |
| 0.15/0.13 µm clamp, gate from an inverter on the bit | −0.30 / −0.30 | −0.19 / −0.25 | |
| 0.5/0.13 µm clamp, gate from an inverter on the bit | −0.37 / −0.44 | −0.33 / −0.41 | |
| 0.15/0.13 µm clamp, gate from a NAND of the bit and en | −0.23 / −0.19 | −0.25 / −0.14 | −0.31 / −0.28 |

With the inverter the clamp is on from the operating point, where an off plate sits near 0.1 to 0.3 V. In a fresh start the plates on nodes that rest low are then clamped from above, while those on nodes that rest high stay low and rise only by the leakage of their switch, so a fresh start and a moved code still differed. Gating the clamp with en holds every off plate at vdd while the ring is stopped, so a fresh start and a code switched off while running both pull the plate down from vdd. The wider clamp did worse, since it adds junction and loss to the plate for no gain in the creep. en for the gates is made again from en_b by a small inverter (en_c), so that en_d keeps its load and the release timing of the ring is unchanged.

### PVT plates after a PVT move

The sequencer skips two reference cycles after a code change. A move at ckr edge k sets window_start, edge k+1 clears the window, and the advances summed from window_cycle 2 are count(k+3) − count(k+2) onwards, where count at edge j holds vpa_q taken at cks, one DCO period before ckr j (checked with a short iverilog run of rtl/sequencer.sv). The first counted DCO edges therefore begin about 38 ns after the code reaches the DCO, not at the third ckr. The 0.15/1 µm pull-down, with one device on the 290 fF units of bit 4, did not settle by then. Moves 15 to 16 and 16 to 15, one step at the sweep band each way, and the bisection moves 16 to 24 to 20 were held 200 ns each and compared with fresh starts at 385 to 395 ns (worst of the carry and band moves, mean TRK steps, 3 periods from the time given).

| PVT pull-down | tt, 38 / 58 ns | ss, 38 / 58 ns | ff, 38 / 58 ns |
|---|---|---|---|
| 0.15/1 µm, one on bit 4 | −0.85 / −0.11 | −1.97 / −0.60 | −0.22 / −0.25 |
| 0.15/0.5 µm, one on bit 4 | −0.10 / −0.09 | −0.45 / −0.07 | −0.21 / −0.20 |
| 0.15/1 µm, two on bit 4 | −0.09 / −0.04 | −0.23 / −0.06 | −0.22 / −0.24 |
| 0.15/0.5 µm, two on bit 4 | | −0.06 / −0.05 | |
| 0.15/0.7 µm, two on bit 4 (kept) | −0.05 / −0.06 | −0.09 / −0.06 | −0.21 / −0.25 |

The kept pull-down was run with the 1.95 µm ACQ unit, which does not change the PVT plates. With it the bisection moves are within 0.13 steps at 38 ns at tt and ss, and 16 to 24 at tt then stays 0.25 steps low, as the fresh start at pvt 24 itself does between 60 and 400 ns. At ff the 15/16 carry sits near 700 MHz, and the fresh starts there stay 0.2 to 0.3 steps below their 400 ns reading for the whole run, so that residue is not the move. A shorter device settles faster but adds loss on every off unit, and the 0.7 µm device already raises the power at tt by 53 µW.

### Result

Before and after, on the same decks. Stepped minus fresh is the worst over the sampled codes of the four stepped runs (trk 0 to 63 and back at acq 16, acq 0 to 31 and back at trk 32), in mean TRK steps. The spread is that of the TRK steps of each stepped run, up / down.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| stepped minus fresh, worst | −0.51 | +0.22 | −0.46 | +0.19 | −0.85 | −0.20 |
| TRK step spread, up / down (LSB) | 0.27 / 0.61 | 0.19 / 0.25 | 0.25 / 0.59 | 0.22 / 0.24 | 0.26 / 0.59 | 0.19 / 0.29 |
| mean TRK step (kHz) | 151.8 | 159.5 | 245.9 | 258.9 | 88.0 | 93.6 |
| largest TRK step, up / down (kHz) | 175.4 / 243.7 | 190.7 / 198.4 | 297.7 / 391.1 | 315.2 / 320.1 | 107.7 / 139.6 | 111.6 / 120.8 |
| ACQ step, least to largest (MHz) | 0.986 to 1.361 | 0.954 to 1.337 | 1.499 to 2.308 | 1.435 to 2.264 | 0.643 to 0.808 | 0.630 to 0.780 |
| lowest / highest (MHz) | 288.6 / 1117.3 | 288.8 / 1120.2 | 184.7 / 783.6 | 184.8 / 786.1 | 442.0 / 1549.2 | 442.3 / 1552.9 |
| least band overlap | 31.0 % | 31.7 % | 31.3 % | 30.8 % | 30.3 % | 31.0 % |

The band ends are fresh starts read over 3 periods from 20 ns. The TRK range at tt is 10.05 MHz, 7.5 of the largest ACQ steps. The cell draws 2.821 mW at tt against 2.768 mW (pvt 21, acq 16, trk 32, 180 to 200 ns), most of it the loss of the shorter PVT pull-downs, and 0.03 µA with en low. Largest TRK steps of single runs carry about 20 kHz of reading noise at tt; taken from the mean of the up and down runs they are 186.6 kHz at tt (187.0 kHz before). The clamped plate is lower, so its switch junction is more reverse biased and an off unit lighter, which raised the mean TRK step by 5 % and the ACQ step by 1 %. The ACQ unit was trimmed from 1.95 to 1.93 µm to keep the top step where it was, and the acq bench at tt now gives 1.364 MHz (1.384 MHz before) with the least step 0.954 MHz. The dco bench at tt gives band_overlap 31.6 %, trk_step_khz 177.4, trk_step_spread 0.181 LSB, acq_step 1.357 MHz and 2.834 mW. The ring starts with en edges of 0.05 and 3 ns at the top and bottom codes at all three corners.

Against fresh starts read at 15 to 20 ns instead, the stepped codes read up to 0.6 steps high at tt and 1.7 at ss, before and after, because the PVT plates of a fresh start are still moving. A fresh start read as the dco bench reads it, from the second tap edge, is 4.7 to 5.2 steps below its settled frequency at tt, 4.1 to 4.8 at ss and 2.8 to 3.2 at ff (1.4 to 1.9, 2.0 to 2.6 and 3.1 to 3.7 before), because every off plate now starts at vdd and is clamped in the first cycles. From 55 to 60 ns it is within 0.35 steps at every corner.

## Tables as the loop sees the DCO

The code table used to come from fresh starts, each read from the second tap period after en. A ring
started from the operating point is still speeding up then. Held at one code and read along the run,
it came up 4.7 to 5.2 TRK steps at tt, 4.1 to 4.8 at ss_1v14_125c and 2.7 to 3.2 at ff_1v26_m40c
between its first periods and 200 ns, most of it within 20 ns at tt and ff and within 60 to 100 ns at
ss, where the plates of the off PVT units settle slowest (ad hoc runs on the schematic). The offset is
nearly the same at every code, so steps and bands taken from fresh starts hold, but absolute
frequencies do not. The loop's DCO, read in place from 50 ns, is past that transient.

The dco bench therefore takes its TRK steps from codes stepped while the ring runs, and holds them to
fresh starts settled for 200 ns. The acq bench does the same for the ACQ bank, and the code search
that presets the loop takes its code and its trk table on a ring settled for 200 ns at the code and
then stepped through trk 0, 16, 32, 48 and 63. Every deck runs at the loop deck's step of 33.33 ps
with vdd_dco through the package's 0.5 Ω and 100 pF. The settled decks carry the package's 1 nH as
well. With it the ring at ff_1v26_m40c ran 0.33 MHz (3.4 TRK steps) faster at pvt 11, acq 7 and
trk 28, while a power-up from zero (uic) instead of the operating point, reltol 2e-3, trtol 12 and KLU
each moved it by under 8 kHz (ad hoc runs). The fresh starts leave the inductor out, because it rings
for several ns after a start and they read the ring within that time.

A settled fresh start costs as much as ten codes held for a reference cycle, so running codes are held
to fresh starts only at both ends of each bank (the leads of the sweeps that start there) and at
both sides of its top carry (trk 31 and 32, acq 15 and 16), where the most units switch. The model
bench keeps fresh starts of every code for its tables, because its rows depend on steps and bands and
not on the absolute offset, which the loop bench takes from its run in place.

## Breakpoints from a stop on time

Each dco bench run used to last long enough for a ring 1.15 times slower than its estimate, so about a quarter of its time points came after the last edge that the measurement reads. The first version of an early end paused the run with `stop when time > t` and checked the edges. In ngspice 45 that stop adds a breakpoint at t, and the step after a breakpoint is cut short, so the TRK runs left the time points of the whole run from the 218th point on and every figure moved. The runs now pause with `stop after n`, which counts time points and adds no breakpoint, and the points up to the end are those of the whole run. A pause costs about as much as two time points (18 pauses a run added 9 % to an ad hoc deck of four TRK runs at tt, schematic), so each run jumps ahead by its last tap period for every edge still missing and then checks every two points, about four pauses a run.

## Open items

- Band overlap is 25.3 % at tt (24.9 % at ss, 24.7 % at ff), under the 40 % design target, for the reasons given above.
- At the slow corner the largest steps in the sweep band are 2.02 MHz (ACQ) and 268.4 kHz (TRK), because the ring's charge per cycle falls with its drive. At the fast corner the DCO draws 4.21 mW.
- The ACQ step at tt is 1.357 MHz at the top of the sweep band (dco bench), over the plan's 1.25 MHz. A 5.5 fF unit met it, but narrowed every ACQ span by about 9 %, and the model bench's lock time at ff_1v26_m40c then rose to 5.17 µs (FCW 0x95A) while four logic-bench cases lost lock; with the 6.0 fF unit back the lock time there is 4.65 µs (model bench, schematic, ad hoc run). The unit is 5.9 fF since the clamps, to hold the step where the 6.0 fF unit had it, and the lock time has not been rerun.
- The fresh-start table of dco_points.csv and the model bench is read from the second tap edge, where the off plates are still settling: 4.7 to 5.2 TRK steps low at tt, 4.1 to 4.8 at ss and 2.8 to 3.2 at ff. The model's rows depend on its steps and bands, and the loop bench takes its presets from the settled code search and its run in place, so the table was left so.
- An off ACQ or TRK plate still creeps below its clamp level by subthreshold conduction for microseconds at tt and ff. Against fresh starts read at 100 ns instead of 200 ns the stepped codes read up to 0.40 steps high at tt, so a table read early in a run and a unit off for a long time in the loop can differ by that much.
- The loss of the 0.15/0.7 µm PVT pull-downs adds noise to the ring, and the jitter estimate has not been redone for it.
- The dco bench runs 66 fresh transients a corner (calibration and band ends), each ended at the last edge that it measures, and the two TRK sweeps, the two runs about the top carry and the PVT move, about 3.4 µs of a running ring at 30 time points a ns. The 96 fresh starts of every ACQ and TRK code are the model bench's alone. Its CPU time is in the loop bench notes (CPU time), against about 4 minutes in the plan.
- The ff bottom of 442.7 MHz leaves 15.7 MHz short of the 427 MHz design margin.
- The narrower ring devices raise the flicker noise of each device, relative to its current, by about 2 dB (pmos) and 1 dB (nmos) against the 26/13 µm ring. The jitter estimate has not been redone.
- The calibration runs of the dco and ring benches are sized for a ring within 1.6 times of the nominal top (1120 MHz at tt). An extracted ring near 0.45 of its schematic frequency would fall outside that, so NOMINAL_TOP must move with the first extraction.

## The noise groups after the plate clamps

The `.ci/run` pass of revision f3f65e0 stopped the model bench at ss_1v14_125c, the jitter row's
corner: the noise estimate sorts every MOS device of dco_core into a group (main, cross, starving,
bank), and the new plate clamps and their NAND gates belonged to none, so lock_time, bandwidth,
peaking and jitter gave no value there. Cause: the groups are named by device prefix, and the
clamps came in with new prefixes. Fix: the clamps (xmcl) and their gates (xmnd) count with the
bank (benches/noise.py, with a test). The model bench at ss then gave jitter 10.51 ps, lock time
4.93 µs, bandwidth 1.334 MHz and peaking 0.617 dB (signoff sim, schematic tables, 2026-12-22), in
1,130 s of CPU.

## The dco bench's time-out in CI

The CI run of revision 3eb7fd4 on the CI's own machine failed after 2,384 s: the dco bench at tt had
not finished after its 30 minutes, so dco_fmin, dco_fmax, band_overlap, trk_step_spread and
running_fresh gave no value (SIGNOFF FAIL). The same bench took 6.8 minutes of wall time and 13.2
CPU-minutes alone at tt (signoff sim, 2026-12-22), and 1,416 s in the `.ci/run` pass of revision
feecc3b on this machine. Cause: the bench runs under nice beside the six ngspice processes of the
transistor loop, which are not niced, and with ten bench runs at once about twenty processes shared
the eight cores, so the niced ones ran at a fifth to a third of a core; the time-out had been set from
runs on a quieter machine. Fix: the time-outs of the niced dco, acq and tdc benches are 60, 40 and 45
minutes, guards against a hang only, and the dco and acq benches run one ngspice process each, so
fewer processes share the cores; the dco bench also leaves the fresh starts of every ACQ and TRK code,
which no row of it read, to the model bench. In the pass of revision 9beb598 the dco bench took
1,531, 1,556 and 1,564 s of wall time at tt, ss and ff, and in that of 534d280, on a slower day of the
same machine, 1,788, 1,782 and 1,806 s, at the old time-out.
