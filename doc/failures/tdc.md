# TDC design failures

Figures are from schematic simulations at tt (1.2 V, 25 °C) unless a corner is named. Junction areas and perimeters come from the PDK subcircuit, which computes them from w and ng when as=0.

## Line step far too long with a large fixed load

The first line stage had a 0.8/1.6 µm inverter, legs at minimum length and a fixed 24 fF MIM load with 4 and 8 fF trim loads. A 14-stage scratch line gave 189 ps at the mid trim and 257 ps with narrower legs, and the trims moved the step by only ±13 %. The same line at ss_1v14_125c and ff_1v26_m40c gave 170 and 76 ps at a tt step of 113 ps, a spread near ±35 %. The fixed MIM was removed, so the stage's own gate, drain and wire load (about 10 fF) is the base load, and the va loads became a minimum MIM and one of twice its area. The cs legs moved to 0.26 µm length. The trim range is now 0.64 to 1.48 of the 114 ps mid-trim step (tdc bench trim deck, tt, schematic), which is wide enough for that corner spread if the line keeps it. The corners have not been run on the final line.

## Replica load with no DC path

The half-size replica first made its small va0 load from two minimum MIMs in series with the switch below them. The node between the two MIMs had no DC path, and the operating point of edge_enabler failed after gmin and source stepping. The switch now shorts the lower MIM of the pair, so the shared node has a path to vss through the switch, and the load still changes by half a minimum MIM.

## Edge aligner kept passing ckv after en fell

In the first full tdc run the ckv-driven devices of the tri-state buffer sat next to the latch node, and the enable devices sat at the rails. With en low, ckv still coupled through the gate-drain capacitance of the 1 and 2 µm input devices into the latch node and flipped the weak long-channel keeper, so the line input kept toggling at 600 MHz and the flip-flop words were garbage. The enable devices now sit next to the latch node, the ckv devices at the rails, and the keeper is 0.3 µm wide at 0.26 µm length.

## Operating point of the trim deck

The trim deck holds 16 copies of tdc_line, one per trim code. Its operating point took 8 minutes of CPU (gmin stepping and source stepping failed or crawled), and still over 5 minutes with node sets on every tap. The deck now starts the transient from the settled tap levels (.ic with uic), which costs under a minute. The tdc decks keep a normal operating point with node sets on the taps, the replica and the flip-flop latches, with gate low at the start so the line is enabled. The window deck sets the replica nodes too.

## Flip-flops with a sized reference misread the taps

The first flip-flop compared the tap with a reference device whose gate sat at vdd, sized to trip near vdd/2. In the first tdc runs at tt every flip-flop gave q = 0. The 1.0/2.0 µm sclk inverter drove about 45 fF, so sclk took 200 ps to rise and the precharge and tail devices conducted together, which drained both internal nodes before the outputs were released. The reference device also conducted first, because a tap near 1 V had less gate drive while the common source was still near vdd less a threshold. A three-stage sclk buffer (last stage 3/6 µm), a reference device of 1/8 the input (0.15/0.52 µm) and equal latch NANDs gave readable words, but the tdc bench at tt then found bubbles in two of four ramp words (for example d = 0010111111100...), and step_ps came out at 91.5 ps against 113.5 ps from the crossing times. Each flip-flop now compares the tap with its own complement from a minimum inverter inside the cell, so the input is fully differential and trips where the line's own stages do. The four ramp words of the next run were free of bubbles.

## Line kept moving after en fell

The cs1 leg drivers of tdc_line (a 1.2 µm NAND and a 0.6/1.2 µm inverter) drove about 110 fF of leg gates and wire, so the cs1 legs took about 250 ps to turn off after en fell and the flip-flops sampled moving taps. Every leg driver was made 1.6 to 2.5 times wider. The 50 ps that the sizing comments then claimed was measured before the drivers were made smaller again for the gating budget, and it was taken at mid-rail. Measured against the off levels (p leg gates above 0.8 vdd, n leg gates below 0.2 vdd), the last leg turned off 249 ps after en fell at trim cs=2, va=2 (tdc bench, tt, after the bus and pre-driver change below), while sclk crossed 0.2 vdd 159 ps after en fell. One stage that is mid-transition at the freeze still moves by a few hundred millivolts from the charge on its virtual rails, and the flip-flop resolves it either way.

The n leg gates were driven from the p leg gates (enn from enb, g0 from g0b, g1 from g1b), so every n leg turned off one loaded stage after its p leg. Each n leg driver now has its own small pre-driver from en (enx, g0x, g1x), so both halves start together. The leg gate buses were also taken as 70 µm (10.5 fF), because the line is drawn as two mirrored rows of 15 with the buses between them, and the turn between the rows adds 10 µm to tap 14.

## Window too long for the gating budget

With the replica at half width and half load, en stayed high for 4.25 ns against 3.3 ns for 30 steps, and the gated current was 0.32 of the running current (tdc bench, tt). The window is set by the replica, so the replica transistors were widened to 0.68 of the line's at half the load, which gives 3.6 ns.

## Window replica did not track the line

The replica in edge_enabler had 30 stages at 0.68 of the line's width, but its cs legs kept 0.26 µm length after the line's moved to 0.13 µm, its va loads scaled by about 0.5, and every stage carried a fixed 2.13 fF MIM that no trim code changes. The window therefore followed the step only at the code where it was set, and about 0.2 step was left after 30 steps at ff_1v26_m40c with cs=0, va=3 (estimate from the sizes).

A scaled replica cannot keep the line's proportions, because the line's cs0 n leg is already at the minimum width of 0.15 µm. Each replica stage is now a copy of a line stage: the same inverter, base and cs legs at the same lengths, the same va MIMs and switches, the same 4 µm stage wire, a 10 µm dummy stub for the tap's run to the bank, and one n and one p gate standing in for a flip-flop input. The margin comes from two extra stages (32 in all, an even number, so the logic after the replica is unchanged). The fixed MIMs are gone.

The window margin was then the least over the 16 trim codes of the window (en rise to en fall, window deck) divided by the line step of the same code (trim deck), less 30. The set-up of the flip-flops is not part of it, because sclk is timed from the last leg off (next section). At tt it was 2.16 steps, at cs=3, va=3 (tdc bench, schematic). The fastest codes showed up to 5.8 steps, which was put down to a fixed delay in the replica's first and last gates. Both figures were wrong, since the line was measured alone and both decks measured first edges (see Window margin against the line alone and first edges).

| Corner | window_margin_steps, line alone and first edges |
|---|---|
| tt | 2.16 |
| ss_1v14_125c | 2.05 |
| ff_1v26_m40c | 2.34 |

## sclk sampled a moving line

sclk rose 159 ps after en fell through 0.2 vdd, before the last leg turned off at 249 ps (tdc bench, tt, cs=2, va=2), so sclk_after_leg_ps was -87 ps. A 1.61 µm MIM on rd2 and a 1.14 µm MIM on rd4 of the sclk delay chain brought sclk to 237 ps (-11 ps). Each of the four chain nodes rd1 to rd4 now carries a 1.61 µm MIM, and the chain is designed so that sclk crosses 0.2 vdd at least 50 ps after the last leg gate crosses its off level at every corner. The smp edge moves later by the same amount.

| Corner | Code | Last leg off after en | sclk after en | sclk_after_leg_ps |
|---|---|---|---|---|
| tt | cs=2, va=2 | 249 ps | 428 ps | 180 |
| ss_1v14_125c | cs=2, va=0 | 347 ps | 669 ps | 323 |
| ff_1v26_m40c | cs=0, va=3 | 177 ps | 275 ps | 102 |

The margin is measured at the code that the bench chooses, so at ff_1v26_m40c only the base legs switch. The cs leg buses have their own drivers and loads no larger than the base buses, but the margin with cs=3 at the fast corner has not been run.

sclk_after_leg_ps is the least over the four ramp cycles of the time from the last leg gate net of the chosen code crossing its off level to sclk crossing 0.2 vdd, where the flip-flop tails start to conduct.

## Span figure did not depend on the circuit

span_steps was 30 less one 450 MHz period in steps, so it passed whenever the step did, and the window was compared with nothing. The span now counts only the taps that hold ckv from the current window when the line stops. The line input carries ckv from the entry time after en rises (the later of the aligner's enb and every switching leg gate crossing mid-rail) until the hold time after en falls (the aligner's en below 0.2 vdd and its enb above 0.8 vdd). The line moves until the stop time after en falls, when the last leg gate crosses its off level. Tap k holds the input of (k + 1) steps before the stop, so the fresh taps number

min(30, (window + stop - entry) / step) - max(0, (stop - hold) / step)

and span_steps is that less T_450 / step, the least over the four ramp cycles at the chosen code. A window shorter than 30 steps lowers it, and so does an input that is held long before the line stops. At tt the entry is 188 ps, the hold 73 ps and the stop 249 ps, so 1.8 taps at the input end are stale and span_steps is 9.74 (it was 10.67 by the old arithmetic).

| Corner | Code | span_steps | step_ps |
|---|---|---|---|
| tt | cs=2, va=2 | 9.74 | 118.36 |
| ss_1v14_125c | cs=2, va=0 | 9.66 | 120.74 |
| ff_1v26_m40c | cs=0, va=3 | 10.03 | 117.25 |

## Gating ratio taken at the wrong frequency and one phase

The running current was taken at 612 MHz and the gated current from the last of the four ramp cycles. A tap frozen near mid-rail can leave a flip-flop's complement inverter conducting for the rest of the cycle, so the gated current of one cycle depends on the phase. ckv now runs at exactly 600 MHz in both decks, and each ramp cycle is a quarter of a DCO period longer than 20 ns, so the four cycles step ckv through one whole period. The gated current is the charge of all four cycles, each from 0.5 ns before its ref_b edge, divided by four periods of 20 ns. The ratio is 0.3187 at tt, and 0.3358 at ss_1v14_125c and 0.3176 at ff_1v26_m40c, where the specification sets no limit.

## Gating ratio above the 0.28 budget

With the leg drivers widened and the cs legs at 0.26 µm length, the tdc bench at tt gave a gating ratio of 0.345 at trim cs=3, va=3. A run with a separate supply for each cell (one reference cycle each way, tt) split the gated current into 68 µA for tdc_line, 31 µA for edge_enabler, 19 µA for saff_bank and 5 µA for edge_aligner. The line's share is over twice what its window activity explains, because the six leg gate nets (about 350 fF with their 130 µm runs) are charged every reference cycle. The cs legs were moved to 0.13 µm length at half the width, which quarters their gate area, and the leg drivers were made smaller again. The ratio was then 0.318 at cs=2, va=2, which meets the specification's 1/3 but not the 0.28 budget. The next steps are a shorter leg gate run (the line drawn as two rows of 15) and a replica without its fixed MIM. With the full-size replica, the shorter leg buses and the averaged gated current at exactly 600 MHz, the ratio is 0.3187 at cs=2, va=2 (118.4 µA gated, 371.5 µA running, tdc bench, tt). The replica now costs about half as much again as the 0.68 replica with its fixed MIMs, and the 70 µm buses recover part of that.

## Window margin against the line alone and first edges

The window margin divided each code's window by the step of tdc_line alone in the trim deck, with 2.4 fF on each tap and a fit over the first 12 taps. In the tdc level each tap also drives a flip-flop input of saff_bank and a 10 µm run to the bank, and tap 14 carries the turn between the two rows. Over all 30 taps the line in place is 2.0 to 4.2 % slower than the trim deck gives at the same code (tdc bench, schematic, all three corners).

Both decks also measured first edges. The lower plate of a va MIM whose switch is off floats, and the operating point leaves it near vss. The first fall of the tap after the operating point drives that plate below vss onto the switch's drain junction, so the edge is loaded by nearly the whole MIM. Later edges do not clamp. In the line in place at cs=2, va=0 (tt, schematic, one code a deck with three edges) the first edge gave 90.9 ps a step and the next two 83.0 ps. The window deck ran each code from its own operating point, so every window it gave was a first window, up to 10 % longer than in steady operation (3.697 against 3.367 ns at cs=0, va=0, tt). The ramp deck shows the same at cs=2, va=2, where its first window lasts 3.765 ns and the three after it 3.673 ns. At va=3 every switch is on, nothing floats and the first edge is like the rest. The large margins of the fast codes came from these first windows.

The bench now takes both from steady edges. The placed deck runs the tdc level with gate low and ref_b low, so en stays high, sclk stays low and the taps carry their loads as in the window, and sends one ckv edge through all 30 taps at each code. The window deck runs edge_enabler alone, one window and one reset of the replica at each code. Each deck takes the 16 codes in one transient, in the order va = 0, 2, 3, 1, with an unmeasured pass at the start and where the va1 switches open. Each pass is timed from the code's line-alone step with 20 % to spare. The steady window at cs=2, va=2 is 3.675 ns at tt, against 3.673 ns in the ramp deck's later cycles, and the steady step there is 116.96 ps, against 118.36 ps from the ramp fit.

| Corner | window_margin_steps | Code | Step in place there | Line alone there |
|---|---|---|---|---|
| tt | 1.13 | cs=3, va=0 | 76.07 ps | 73.43 ps |
| ss_1v14_125c | 1.11 | cs=3, va=0 | 107.86 ps | 104.70 ps |
| ff_1v26_m40c | 1.20 | cs=3, va=0 | 54.96 ps | 52.76 ps |

The tdc bench was not run at the crossings. At ss, 1.14 V and −40 °C the window deck alone and the trim deck give an estimate of 1.14 steps at cs=3, va=0, with the step in place taken as 1.030 of the line alone as at ss_1v14_125c.

## Window two steps long less en's logic

Over the 16 codes at tt the steady window is 31.99 steps in place less 62 ps (least squares, residuals within 16 ps). The replica therefore follows the line in place stage for stage, and the margin is two steps less the 62 ps by which the closing path of en (replica output, wb, en) is quicker than its opening path (rbn, rbp, wb, en). It is least at the fastest code, cs=3, va=0, at every corner, and it meets the 1-step row at all three corners without a change.

A scratch copy of edge_enabler with two minimum inverters and a 1.14 µm MIM between the replica output and both wb and rd1 (so sclk keeps its place after the last leg) lengthened every window by about 100 ps at tt. Against the steps in place of the runs above, its least margin was 2.20, 2.20 and 2.21 steps at tt, ss_1v14_125c and ff_1v26_m40c (window deck alone, schematic). It was not adopted, because the margin already holds and the longer window would raise the gating ratio at tt, which was not run with it.

## Bench CPU time

One tdc bench run costs 8.4, 9.1 and 7.8 CPU-minutes at tt, ss_1v14_125c and ff_1v26_m40c (5.5, 6.0 and 5.2 minutes of wall time on two processes), against 5.6 CPU-minutes for the bench before the replica, span, sclk and 600 MHz changes, and against the 3-minute aim. The machine carried other work in both runs, so the decks were not compared in one run. The decks cost, in seconds of wall time each:

| Deck | Content | tt | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|---|
| trim | 16 lines, one edge through 12 taps | 83 | 108 | 87 |
| window | edge_enabler alone at the 16 codes in turn (alter), each stopped at sclk (ss and ff by difference from the total) | 66 | 86 | 50 |
| ramp | whole TDC, four gated reference cycles at 600 MHz | 248 | 250 | 225 |
| running | whole TDC, one reference cycle with gate low | 106 | 103 | 104 |

With the steady decks the bench cost 671, 810 and 675 s of user CPU at tt, ss_1v14_125c and ff_1v26_m40c, against 388, 449 and 435 s just before them (`/usr/bin/time`, on a machine carrying other work). At tt the placed deck took 199 s, the steady window deck 122 s, the ramp 221 s, the running deck 92 s and the 16 trim decks about 40 s in all. The placed deck holds the whole tdc level for 84 ns at tt and the window deck edge_enabler for 196 ns. edge_enabler is a third of the placed deck's devices, although there it only holds en high and sclk low.

The window deck gives the replica node sets, because its operating point otherwise took over 1,400 iterations, as long as its window. Its first attempt with the whole TDC at each code cost about 50 s a code, mostly in operating points of the flip-flop bank, and a start from initial conditions (uic) does not hold the nets that carry only PSP devices. Three ramp cycles in place of four would save about a quarter of the ramp, at some loss of step resolution.

### Time step of the whole-TDC decks

In the placed and ramp decks nearly every time point sat at the 33 ps maximum step (`.option acct`, tt, schematic, one deck a process). The placed deck took 2,784 points and 11,045 Newton iterations for its 84 ns, with 18 points rejected, and the ramp 3,383 points and 12,009 iterations, with 101 rejected. Device evaluation took 87 % of the transient time, about 18 ms an iteration for the tdc level's PSP devices, and the sparse factor and solve 10 %. The operating point took about 23 s (some 460 iterations of dynamic gmin stepping), and reading and expanding the netlist 10 to 15 s a deck.

The truncation error at trtol 7 would allow far longer steps, so the maximum step and not the error control sets the accuracy of the crossings. With a 100 ps maximum the steps in place came out 2 to 11 % longer and the ramp window 2.3 % longer (whole decks, tt). With 16.5 ps the steps in place were 0.5 to 0.9 % shorter, the first ramp window 10 ps shorter and one flip-flop word changed (first four passes and first ramp cycle, tt). Every figure of the bench therefore carries a bias of that order from the 33 ps step, and the step is kept wherever a measured edge moves.

A step window device (benches/models/step_window.va, compiled by the bench with OpenVAF) now holds the step to 33 ps only over the measured spans and lets it grow to 200 ps under the usual error control elsewhere. The spans are:

| Deck | Fine steps |
|---|---|
| placed | from 50 ps before each measured ckv edge to the end of its pass |
| windows (steady) | from 50 ps before each measured ref_b edge until ref_b falls |
| ramp | from 0.3 ns before each ref_b edge to 8 ns after it (smp at 5.3 ns at ss_1v14_125c) |
| running | none, since the deck gives only the mean supply current |

Every deck also uses KLU. The first version drove the device from a PWL control net. Its four breakpoints at each window added about as many short steps as the coarse spans of the placed deck saved (2,739 points against 2,784), so each window is now an instance of the device with its own start and stop, and no breakpoint is added.

| Deck | Points before | Points after | Iterations before | Iterations after | CPU before | CPU after |
|---|---|---|---|---|---|---|
| placed | 2,784 | 2,607 | 11,045 | 10,856 | 240 s | 225 s |
| ramp | 3,383 | 2,509 | 12,009 | 9,635 | 276 s | 197 s |
| windows (steady) | 6,331 | 4,012 | 23,138 | 17,090 | 153 s | 103 s |
| running | 891 | 529 | 4,121 | 3,242 | 115 s | 80 s |
| all four | | | | | 784 s | 605 s |

CPU is the user and system time of ngspice for the whole deck, each new deck run in turn with the old one on a machine carrying other work (tt, schematic). The 16 trim decks, about 3.5 s each, were not changed beyond KLU. In the placed deck the spans between measured edges are short and the line still switches in the two unmeasured passes, so it kept 94 % of its points, and most of its saving is the faster factor and solve of KLU. Against the tdc bench's figures before the change, every timing figure printed at tt moved by less than 0.06 %, the gated current by +0.11 %, the running current by +0.18 % and the gating ratio by −0.09 % (tdc bench, tt, schematic). At ss_1v14_125c, against a run of the bench before the change, the step stayed at 120.74 ps, the span went from 9.66 to 9.67 steps and the sclk margin from 322.5 to 322.6 ps. The running current there came out 0.7 % higher (266.12 against 264.36 µA) and the gating ratio 0.5 % lower (0.334 against 0.3358), which is the largest change that the coarse steps of the running deck make.

The ramp deck still spends many points between its windows, because every corner of the 600 MHz ckv pulse is a breakpoint that cuts the next step to a tenth. A vntol of 1e-4 saved 2 % of the iterations and was not kept.

## Step from the first decoded edge only

The ramp first fitted only the first rising edge of each of the four words, and gave 102.5 ps against 109 ps from the crossing times (tdc bench, tt). Four points quantized to whole steps cannot resolve a few percent. The fit now takes every rising edge in each word, each one ckv period older than the one before, which gives nine points over 28 taps and 115.0 ps against 114.0 ps from the crossing times.

## Flip-flop current in running mode

The complement inverter of each flip-flop follows its tap, so with gate = 0 it toggles at the ckv rate. In the per-cell supply run (trim cs=3, va=3, tt, before the cs legs were shortened) saff_bank drew 41 µA running against 315 µA for tdc_line, which is 0.13 of the line and over the 0.1 aim. With gate = 1 it drew 19 µA, which is 0.06. A NAND of the tap with en in place of the inverter would stop that toggling outside the window, at the cost of two devices per flip-flop.

## The tdc bench at the cold slow crossing

In the first crossing runs (`make crossings`, schematic) the tdc bench did not finish at ss, 1.14 V
and −40 °C within its 30 minutes. Its ramp and running decks hold the whole TDC, and there the
operating point takes minutes of dynamic gmin stepping (an operating-point deck of the running
bench alone took 171 s of CPU; with 1 TΩ from every node to ground it took 160 s, so that was not
the cause and was not kept), and the transient runs slowly: the running deck took 1,036 s for
841 time points, against 105 to 240 s at the other corners. Nothing was wrong with the circuit. The
crossing runner now gives the tdc bench 120 minutes, and in the next run every tdc row was met at
that crossing (step 116.6 ps, span 9.08 steps, window margin 2.05 steps, sclk margin 317 ps).

## Coarse steps in the running deck at the fast corner

With the step window in the tdc bench, the running deck (the line ungated, ckv at 600 MHz, no
measured window) ran on steps of up to 200 ps throughout. At tt and ss_1v14_125c it gave the mean
current within 0.7 % of the fine-step deck, but in the first CI pass with it (revision 3780178, not
landed) it stopped at ff_1v26_m40c with "timestep too small" on cka at 21.7 ns, so the bench printed
no figure there. The running deck keeps the 33 ps step throughout again; run alone on the same deck
at ff it took 90 s and read 426.7 µA, and in the CI pass of revision 5cf8f22 every tdc row was met at
every corner.
