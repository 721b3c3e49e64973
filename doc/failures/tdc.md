# TDC design failures

Figures are from schematic simulations at tt (1.2 V, 25 °C) unless a corner is named. Junction areas and perimeters come from the PDK subcircuit, which computes them from w and ng when as=0.

## Line step far too long with a large fixed load

The first line stage had a 0.8/1.6 µm inverter, legs at minimum length and a fixed 24 fF MIM load with 4 and 8 fF trim loads. A 14-stage scratch line gave 189 ps at the mid trim and 257 ps with narrower legs, and the trims moved the step by only ±13 %. The same line at ss_1v14_125c and ff_1v26_m40c gave 170 and 76 ps at a tt step of 113 ps, a spread near ±35 %. The fixed MIM was removed, so the stage's own gate, drain and wire load (about 10 fF) is the base load, and the va loads became a minimum MIM and one of twice its area. The cs legs moved to 0.26 µm length. The trim range is now 0.64 to 1.48 of the 114 ps mid-trim step (tdc bench trim deck, tt, schematic), which is wide enough for that corner spread if the line keeps it. The corners have not been run on the final line.

## Replica load with no DC path

The half-size replica first made its small va0 load from two minimum MIMs in series with the switch below them. The node between the two MIMs had no DC path, and the operating point of edge_enabler failed after gmin and source stepping. The switch now shorts the lower MIM of the pair, so the shared node has a path to vss through the switch, and the load still changes by half a minimum MIM.

## Edge aligner kept passing ckv after en fell

In the first full tdc run the ckv-driven devices of the tri-state buffer sat next to the latch node, and the enable devices sat at the rails. With en low, ckv still coupled through the gate-drain capacitance of the 1 and 2 µm input devices into the latch node and flipped the weak long-channel keeper, so the line input kept toggling at 600 MHz and the flip-flop words were garbage. The enable devices now sit next to the latch node, the ckv devices at the rails, and the keeper is 0.3 µm wide at 0.26 µm length.

## Operating point of the trim deck

The trim deck holds 16 copies of tdc_line, one per trim code. Its operating point took 8 minutes of CPU (gmin stepping and source stepping failed or crawled), and still over 5 minutes with node sets on every tap. The deck now starts the transient from the settled tap levels (.ic with uic), which costs under a minute. The tdc decks keep a normal operating point with node sets on the taps, the replica and the flip-flop latches, with gate low at the start so the line is enabled.

## Flip-flops with a sized reference misread the taps

The first flip-flop compared the tap with a reference device whose gate sat at vdd, sized to trip near vdd/2. In the first tdc runs at tt every flip-flop gave q = 0. The 1.0/2.0 µm sclk inverter drove about 45 fF, so sclk took 200 ps to rise and the precharge and tail devices conducted together, which drained both internal nodes before the outputs were released. The reference device also conducted first, because a tap near 1 V had less gate drive while the common source was still near vdd less a threshold. A three-stage sclk buffer (last stage 3/6 µm), a reference device of 1/8 the input (0.15/0.52 µm) and equal latch NANDs gave readable words, but the tdc bench at tt then found bubbles in two of four ramp words (for example d = 0010111111100...), and step_ps came out at 91.5 ps against 113.5 ps from the crossing times. Each flip-flop now compares the tap with its own complement from a minimum inverter inside the cell, so the input is fully differential and trips where the line's own stages do. The four ramp words of the next run were free of bubbles.

## Line kept moving after en fell

The cs1 leg drivers of tdc_line (a 1.2 µm NAND and a 0.6/1.2 µm inverter) drove about 110 fF of leg gates and wire, so the cs1 legs took about 250 ps to turn off after en fell and the flip-flops sampled moving taps. Every leg driver was made 1.6 to 2.5 times wider, which turns all legs off within about 50 ps of en. One stage that is mid-transition at the freeze still moves by a few hundred millivolts from the charge on its virtual rails, and the flip-flop resolves it either way.

## Window too long for the gating budget

With the replica at half width and half load, en stayed high for 4.25 ns against 3.3 ns for 30 steps, and the gated current was 0.32 of the running current (tdc bench, tt). The window is set by the replica, so the replica transistors were widened to 0.68 of the line's at half the load, which gives 3.6 ns.

## Gating ratio above the 0.28 budget

With the leg drivers widened and the cs legs at 0.26 µm length, the tdc bench at tt gave a gating ratio of 0.345 at trim cs=3, va=3. A run with a separate supply for each cell (one reference cycle each way, tt) split the gated current into 68 µA for tdc_line, 31 µA for edge_enabler, 19 µA for saff_bank and 5 µA for edge_aligner. The line's share is over twice what its window activity explains, because the six leg gate nets (about 350 fF with their 130 µm runs) are charged every reference cycle. The cs legs were moved to 0.13 µm length at half the width, which quarters their gate area, and the leg drivers were made smaller again. The ratio is now 0.318 at cs=2, va=2, which meets the specification's 1/3 but not the 0.28 budget. The next steps are a shorter leg gate run (the line drawn as two rows of 15) and a replica without its fixed MIM.

## Bench CPU time

One tdc bench run at tt costs about 7 CPU-minutes (5.4 minutes of wall time on two processes): 73 s for the trim deck, 94 s for the running reference cycle and 248 s for the four-cycle ramp, each including about 5 to 20 s of netlist parsing. About 1,250 transistors are evaluated at every time step, at about 15 µs each. This is over the 3-minute aim. Fewer ramp cycles would cost resolution of the step, so a cheaper ramp needs fewer devices in the deck.

## Step from the first decoded edge only

The ramp first fitted only the first rising edge of each of the four words, and gave 102.5 ps against 109 ps from the crossing times (tdc bench, tt). Four points quantized to whole steps cannot resolve a few percent. The fit now takes every rising edge in each word, each one ckv period older than the one before, which gives nine points over 28 taps and 115.0 ps against 114.0 ps from the crossing times.

## Flip-flop current in running mode

The complement inverter of each flip-flop follows its tap, so with gate = 0 it toggles at the ckv rate. In the per-cell supply run (trim cs=3, va=3, tt, before the cs legs were shortened) saff_bank drew 41 µA running against 315 µA for tdc_line, which is 0.13 of the line and over the 0.1 aim. With gate = 1 it drew 19 µA, which is 0.06. A NAND of the tap with en in place of the inverter would stop that toggling outside the window, at the cost of two devices per flip-flop.
