# Divider and reference buffer failures

vpa_div8 and post_div count with true single-phase clock flops on the rising edge of ckv_d, and clear them through the next-state gates while rst is high. The vpa_q samplers and the ref_buf retimer are static master-slave flops with clocked-inverter keepers, because they hold their value for most of a reference cycle. No transistor sets as, so the kit's model (pre_layout=1) computes the junction areas and perimeters from w and ng.

| Cell | Transistors | Wire capacitors |
|---|---|---|
| vpa_div8 | 117 | 34 |
| ref_buf | 40 | 15 |
| post_div | 64 | 21 |

The dividers bench drives vpa_div8, ref_buf and three post_div instances (one for each ratio) from the DCO level. Its figures on the schematic, with the DCO as it stood during this work, are below.

| Corner | DCO top, bottom (MHz) | count_errors | cks_after_count_ps | cks_before_count_ps | ckr_after_cks_ps | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 909, 289 | 0 | 413 | 601 | 1096 | 191 |
| ss_1v14_125c | 636, 185 | 0 | 612 | 809 | 1548 | 143 |
| ff_1v26_m40c | 1267, 444 | 0 | 298 | 431 | 786 | 153 |

The cks figures are taken at the top code. After the ring was narrowed for the slow-corner top (doc/failures/dco.md), the dividers bench again gave no count error at any corner, with DCO tops of 1120.4 MHz (tt), 783.7 MHz (ss_1v14_125c) and 1553.1 MHz (ff_1v26_m40c), and took 132 s of CPU at ff (schematic). The counter also counted right in a scratch deck of vpa_div8 alone, clocked at 100 MHz at ff, 1.14 V, 125 °C (schematic), where a floating qb node stayed within 130 mV of its rail through the 5 ns clock-low phase.

## One deck for each post-divider ratio was too slow

The first dividers bench ran one deck for each DCO end and each ratio, six in all. One of them, 80 ns with a 700 MHz pulse clock and no DCO, took 62 s of CPU, because a PSP evaluation costs about 15 µs and a step needs about 3.6 Newton iterations. The bench now places three post_div instances on ckv_d in one deck for each DCO end. Note that ckv_d then carries three post_div inputs instead of one, so its edges in this bench are slower than in the loop.

## A smp pulse next to the first ckv8 edge upset the pulse count

The vpa_q check first compared the number of smp and cks pulses after the first rise of ckv8. In the synthetic test a smp pulse 0.1 ns before that rise had its cks after it, so the counts differed and a clean run showed one error. Each smp pulse is now paired with the first cks rise within two DCO periods after it.

## A cks pulse at the end of the run was taken as stray

A scratch run of the bench's deck with an 800 MHz pulse clock at ss, 1.14 V, 125 °C (schematic) reported one vpa_q error although every sample read the expected count. The last smp pulse had been dropped because its read time fell after the stop, while its cks pulse was still inside the window used to find stray pulses. Stray cks pulses are now looked for only up to two periods after the last smp pulse that is checked.

## The bench's smp train was too fast for a slow DCO

At ss_1v14_125c the DCO ran at 532 and 231 MHz, and the dividers bench (schematic) first stopped with "ckr misses a cks pulse". Its run folder was overwritten before the waveforms were read, but the check then took smp pulses up to two DCO periods and the read delay before the stop, which leaves no room for a ckr one period after a late cks, so the margin was raised to three periods. With that change, the next run at the same corner found the DCO bottom at 185 MHz and gave nine vpa_q errors while every counter output period was right. The smp pulses were 3 ns wide every 6.3 ns, shorter than a 5.4 ns DCO period, so the retimer skipped some and merged others, as it should for such an input. The smp train now scales with the DCO period (high for two periods and low for a little more).

## Fixed run lengths did not fit a moving DCO

The run lengths and time steps were first fixed for DCO ranges of 570 to 800 MHz at the top and 320 to 455 MHz at the bottom, with one more run when the measured period fell outside. As the DCO changed, its top at tt moved to 896 MHz and its bottom to 265 MHz, so both ends ran twice and the bench took 284 s at tt. An 18 ns run of the DCO alone now measures each end's period first, and the main run is planned from it with a 5 % margin.

## No operating point at the cold slow crossing

In the crossing runs (`make crossings`, schematic) the dividers bench stopped at ss, 1.14 V and
−40 °C before its transient began: gmin stepping and source stepping both failed, with ngspice
naming the inner node of the kit buffer that drives the DCO's enable. Ad hoc runs of the same deck
without KLU and with 200 gmin and source steps failed the same way. The enable input is low at the
operating point, so that node sits at the supply; a node set there lets the operating point
converge, and the bench then met its row at that crossing (0 count errors, the DCO from 212.2 to
925.5 MHz).
