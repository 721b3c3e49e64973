# DCO design failures

dco_core is a four-stage pseudo-differential ring of starved inverters at twice minimum length, with a weaker cross-coupled inverter pair on each stage. One always-on header and footer starve the ring lightly (76 mV and 16 mV near 600 MHz at tt). The PVT, ACQ and TRK banks are cap_cmim units whose bottom plate a pmos switch ties to vdd. The switch gate is the code bit itself, so a 1 opens the switch and removes the unit, and no inversion is needed in the cell. A TRK unit is two minimum cap_cmim in series, with the switch across the lower one. Bits 0 to 2 of each bank sit on seven different ring nodes, and every higher bit is spread evenly over all eight. With en low, the pull-up of p0 and the pull-down of n0 are cut, p0 is held low and n0 high, and the ring rests with every node at a rail and 0.1 µA of leakage. The first tap edge follows the rise of en by 1.9 ns. dco_buf squares the tap with a latched input pair and drives ckv and ckv_d through two equal chains. Junction areas and perimeters come from the kit subcircuit, which computes them from w and ng when as is 0 (pre_layout).

Figures below are schematic, from the dco bench (`signoff sim signoff/adpll.toml dco`) unless an item names an ad hoc run of dco_core alone.

## Bank bits on a subset of ring nodes

The first banks put each bit on one stage pair, with PVT bit 4 on two stages only. In ad hoc tt runs the ACQ bank fell from 583.66 MHz at acq 15 to 583.03 MHz at acq 16, and TRK stepped 913 kHz from 31 to 32 against about 200 kHz elsewhere. The unevenly loaded stages gave the ring nodes different delay sensitivities, so units of equal size moved the frequency by different amounts. Bits 0 to 2 now sit on seven different nodes and every higher bit is spread evenly over all eight, which gave 183 kHz at the TRK carry and a rising ACQ carry in the next run.

## Floating differential bank units

To halve the switch count, PVT and ACQ units were tried as a series pair between the two rails of a stage, with the pmos switch joining the two bottom plates. The banks had no effect (756 MHz at all codes 0 against 766 MHz at all codes 1, ad hoc tt run). The floating plates settled near 0 V in the operating point, so a pmos with its gate at 0 V never turned on. The units went back to single-ended caps with a pmos to vdd.

## TRK step above 200 kHz

With a 0.3 µm TRK switch the step was 209 to 231 kHz at 600 MHz, scaled with f² from ad hoc tt runs at 467 and 538 MHz. The switch junction adds to the lower capacitor of the series pair, so widening the switch shrinks the step without a third capacitor. A 2 µm switch gave 166 kHz, and with the stronger final ring a 1.2 µm switch gives 176.3 kHz at tt.

## Duty of the first buffer

The first dco_buf had single-ended input inverters with a weak latch, and ckv_d passed through one stage more than ckv. Driven by recorded tap waveforms at tt, ckv had 53.3 % duty and ckv_d 44.0 %. The tap rails themselves had 46 % and 54 % because the low bank bits load p and n unequally, and the weak latch let each side follow its own rail. The latch was made as strong as the input pair, ckv and ckv_d now come from two equal chains on one latch output with a matching dummy on the other, and the input pmos was widened to 2.5 µm, which gives 50.6 % at tt.

## Current in the stopped state

With the header and footer gated by en and hold devices on p0 and n0, the stopped ring still drew 0.36 mA 40 ns after en fell, with several nodes at mid-rail (ad hoc tt run). The floating rails let current run from the n0 pull-up through the inverters to the p0 pull-down. The header and footer are now always on, and only the p0 pull-up and the n0 pull-down are cut by series devices three times wider than the inverter, which leaves 0.1 µA.

## Noise on ckv crossings

Steps first came from ckv crossings. A ckv edge spans two or three time steps at 50 steps a period, so each crossing carried up to a few ps of interpolation error (560 ppm rms, 1700 ppm worst, at tt), while one TRK step is about 300 ppm. A tighter reltol cured it but doubled the CPU time. The bench now takes band overlaps and steps from the crossings of the differential tap p − n in the same runs (about 0.1 ps), and keeps ckv for fmin, fmax, power and duty.

## Range at the corners

The first ring reached 231.6 to 530.9 MHz at ss_1v14_125c and 533.6 to 1063.6 MHz at ff_1v26_m40c, a spread of −30 % and +45 % about tt against the 10 to 20 % that the plan assumed. Most of the slow-corner loss came from the starving, whose drop grows at 1.14 V and 125 °C: doubling the header and footer alone raised the top of dco_core from 534.9 to 609.6 MHz in an ad hoc ss run. The header and footer were doubled, the latch was weakened from 25 % to 19 % of the main inverter, and the PVT bank was enlarged to 290 to 910 MHz at tt. The corners now give 185.3 to 636.4 MHz (ss) and 444.0 to 1270.6 MHz (ff), which meets the specification's rows but leaves ff 17 MHz short of the 427 MHz design margin.

## Open items

- Band overlap is 38.6 % at tt (38.1 % ss, 38.2 % ff), under the 40 % design target. The wide PVT range makes the PVT step large, and a wider ACQ bank would push the ACQ step past 1.25 MHz (it is 1.196 MHz at tt).
- At the slow corner the steps at 600 MHz are 1.87 MHz (ACQ) and 275.7 kHz (TRK), because the ring's charge per cycle falls with its drive. At the fast corner the DCO draws 4.71 mW.
- The bench takes 3.6 to 4.1 CPU-minutes a corner, close to its 4-minute budget.
