# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/adpll.toml`) measures the blocks it needs
at its corner and then runs the loop with the logic in d_cosim. Benches share no results, so each run
of the bench finds its own presets:

| Preset | Source |
|---|---|
| pvt, acq, trk table | `dco_codes.find_codes` at 600 MHz on dco_core and dco_buf (about 9 DCO runs) |
| trk for a frequency | linear interpolation in the measured trk table (trk 0, 16, 32, 48, 63) |
| offset of the DCO in the loop | the transistor deck cut to 70 ns and read from 50 ns, with regT at zero so that trk holds the code that the code search measured last, against that code's own run |
| regT | f_ref over the TRK gain fitted at trk 16, 32 and 48 |
| cs, va, TDC step, window | `tdc.trim_search`: the trim deck, then one gated cycle of the TDC |
| T_V | 1/(f · step) |
| smp after the window, for the model | the same 70 ns deck |

The logic is the product RTL (adpll_ctrl) behind `rtl/adpll_cosim.sv`. The wrapper starts the DCO
on the first reference edge, shows the DCO its preset pvt, acq and trk and the line its preset trim
code, and holds the ckr and ckv8 domains in reset until the release, then loads the
state that calibration would have left (TRK, the preset codes, T_V, regT, the trim code and the
register fields with trim_auto and gain_auto clear) and writes one trace line a reference cycle. The
FCW step is written into the register block and into the ckr domain's copy of the fields on a known
cycle, as a register write would arrive a few cycles after it was made.

## Runs

Two runs hold every block as transistors: all nine leaves (spice/adpll_analog.sp), logic_io and the
logic, each supply through 1 nH and 0.5 Ω with 100 pF of MIM. They run side by side from the same
presets. The settling run is released in lock, given a reference phase error and run until settled,
then held for ten settled cycles, and gives the lock rows. The step run is released in lock and
stepped down in FCW after four locked cycles, and gives the correction and, with the same run in the
loop model, the model comparison.

| Run | Cycles (ckr) | Content | Figures |
|---|---|---|---|
| settling | 1 to 2 | released at FCW 12 with trk and the integral at the preset, PHE realigned on the first windows | phase held before the step |
| settling | 3 | every reference edge from the fourth on arrives two TDC steps late | phase_step_steps |
| settling | 3 to 2 + S | settling, S fixed in `signoff/adpll.toml` (`--settle`) | settling_cycles, settle_margin_cycles |
| settling | 3 + S to 13 + S | ten settled cycles | lock_wander_ps, final_phase_error_steps, phase_shift_steps, ref_spur_dbc, power_analog_mw |
| step | 2 to 6 | released in lock at FCW 12, four locked cycles | step_locked_wander_ps, step_locked_delay_ps |
| step | 5 to 5 + A | the FCW written at ckr 5, trk first answers at ckr 6, A fixed in `signoff/adpll.toml` (`--after-step`) | correction_gain_ratio, model_error_pct |
| both | every cycle | the VPA count against the DCO edges | transistor_count_errors |

A single run of both parts, with the FCW step after the ten settled cycles, would cost seven
reference cycles a corner less. It was tried three times and failed the model comparison each time
(doc/failures/loop.md, "Settling of the whole transistor run" and "The single transistor run with the
plates pulled down"): the phase still creeps or wanders over the settled cycles, and the line through
them, on which the FCW step's response is read, carries it.

The reference is a PWL source, so the late edges land exactly. The phase of the DCO is read on its
edges: at each reference edge, the DCO's phase (ckv rising edges, linear between them) less FCW cycles
a reference cycle, in TDC steps. That reading works at any FCW, whole or fractional, and the lock
wander is its peak-to-peak over the ten settled cycles. The run has settled from the first cycle
after the step from which this phase stays within a quarter step of its mean over the settled
cycles; settle_margin_cycles is the number of cycles between that and the first settled cycle, and
must not be negative. final_phase_error_steps is the loop's own phase error over the settled cycles
as its TDC reads it (PHE times T_V); the DCO's phase itself can come to rest up to about a step from
where it was before the reference moved, since the TDC cannot tell positions within a step
(phase_shift_steps).

The trk preset comes from a run of the transistor deck with regT at zero, so that trk holds its code.
The wrapper shows the DCO its preset codes from the start, and the plates of off PVT units settle
within about 45 ns of the ring's start at ss_1v14_125c, so the run is cut to 70 ns and read from
50 ns. It holds the code that the code search measured last, the whole code nearest 600 MHz on the
table's gain, and the offset of the DCO in the loop (dco_offset_khz, signed, and dco_offset_trk_steps
on the table's TRK gain) is taken against that code's own run. The table between its measured codes
is not used here, because an interpolation across a carry of the TRK bank once read 141 kHz wrong.
The preset is the code that the table gives for 600 MHz less that offset. The supplies
ramp up in 2 ns and the wrapper holds dco_en low until the first edge of ref_b, as RESET does on the
chip. preset_error_codes is the time-weighted trk over the settled cycles less the preset.

In the step run the FCW steps down by 1/8, or by the largest multiple of 1/256 within 80 % of half the TRK range at
the corner's regT where that is less (fcw_step_lsb), because the logic restarts at PVT after a larger
change. The step is also held to what the preset leaves above trk 8, below which the sequencer
re-centres trk by moving acq, a move that the step model cannot follow: the settled change of trk
(the step times regT), grown by a tenth for the overshoot within the window and by two codes for the
dither, must fit between the preset and code 8. The correction is judged on the DCO itself: its frequency from the ring taps over the last
two reference cycles, less that over the locked cycles, divided by the change of the time-weighted
trk code over the same spans, and over the TRK gain of the corner's code table. A TRK bank that is
cut gives a ratio near zero and a reversed one a negative ratio, while a reference ramp alone still
moves trk.

## Model comparison

The model comparison is made on the step run, on the loop's phase error read from the edges. At
each reference edge the DCO's phase (ckv rising edges, linear between them) is taken against a
reference phase that gains the FCW in force each cycle. The logic adds the FCW used at ckr k to its
reference phase between the edges read by ckr k and ckr k + 1, so the new FCW first counts from the
edge of ckr 5 to that of ckr 6. The bench takes the FCW of each cycle from the run's own trace (the
wrapper's fcw column and the step model's record of the same register). The mean over the edges of
ckr 2 to 5 is the zero, and the error is given in seconds of the DCO's period over those edges,
positive where the DCO leads (step_transistor_ps_N and step_model_ps_N, with N = 1 at ckr 6). After
the step down the reference falls behind by the step each cycle until trk has moved the DCO, so the
error rises, peaks and returns as the loop settles. model_error_pct is the largest difference of the
model's error from the transistors' over the window, over the transistors' own peak.

The window runs from ckr 6 to the end of the step run, A cycles after the write. The top of the
response is flat to within the locked wander over several cycles (1,164.8 to 1,167.7 ps over cycles
18 to 21 at tt in the run below), so the peak's cycle (step_transistor_peak_cycle, and
step_model_peak_cycle for the worst model run) is the first cycle whose error comes within
step_locked_wander_ps of the largest. The bench fails unless at least two cycles of the window follow
the transistors' peak. A was predicted with the step model on the corner tables of tests/cases at 16
start phases within a TDC step, at the bench's step and preset, once with the in-place offsets of the
CI pass of 2c36bcf and once without (model, not schematic), and two cycles are added for the
difference between the model and the transistors:

| Corner | Predicted peak (cycle) | A | Step run (ckr) |
|---|---|---|---|
| tt | 16 to 18 | 22 | 27 |
| ss_1v14_125c | 16 to 18 | 24 | 29 |
| ff_1v26_m40c | 16 to 19 | 23 | 28 |

At ss_1v14_125c the transistors' peak came at cycle 20 and 21 in the runs with A = 22, two cycles
later than the step model put it, so A is 24 there.

Where the DCO sits within a TDC step decides when the quantised PHE moves, so the model's DCO is
started where the transistors' DCO sat over the locked cycles. Their delay from each ref_b edge of
ckr 2 to 5 to the next ckv rising edge gives step_locked_delay_ps, and its peak-to-peak spread gives
step_locked_delay_spread_ps. A probe run of the model with no start delay gives the model's own delay,
and the start delay moves it one for one, taken modulo a DCO period because whole periods give the
same edges (model_start_delay_ps). The model's quantiser has a tap boundary wherever the newest ckv
rising edge lies a whole number of steps before the freeze, ref_b plus the window, and
model_tap_margin_ps is the reading's distance from the nearest one. Where that margin is less than
the spread, the model also runs from the reading less and plus the spread, on either side of the
boundary. model_candidates is the number of model runs, model_error_pct the worst figure over them
and model_error_min_pct the least. The bench fails if a model run holds its DCO more than a sixteenth
of a step from the delay that its start was chosen for. The model's DCO runs at the transistors'
frequency over the locked cycles at their time-weighted trk (model_offset_khz against the code table),
and smp follows the window by the in-place run's delay.

In the `.ci/run` pass of revision 9beb598 (schematic), as configured:

| Figure | tt | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| dco_offset_trk_steps | −0.60 | −0.59 | +0.08 |
| preset_trk | 32.715 | 24.775 | 24.176 |
| fcw_step_lsb | 16 | 17 | 6 |
| step_run_cycles | 27 | 29 | 28 |
| step_trk_least | 12 | 10 | 10 |
| correction_gain_ratio | 0.995 | 0.982 | 0.986 |
| step_locked_delay_ps | 1557.9 | 148.5 | 1424.0 |
| step_locked_delay_spread_ps | 2.4 | 2.8 | 2.0 |
| model_tap_margin_ps | 27.6 | 26.3 | 38.6 |
| model_candidates | 1 | 1 | 1 |
| model_offset_khz | −67.8 | −109.9 | +3.4 |
| step_transistor_peak_cycle | 16 | 21 | 17 |
| step_model_peak_cycle | 16 | 21 | 16 |
| model_error_pct | 2.2 | 0.7 | 2.7 |

The reading lay more than its spread from a tap boundary at every corner, so one model run was made
at each and the span over candidates is that one figure. At ss_1v14_125c the peak came at cycle 21
of 24, three cycles before the end, and at tt and ff six.

Before the code table took the package's 1 nH (N2), the bench was run once at each corner with
`signoff sim` (schematic, not in CI); there 16 model starts across one TDC step about the reading
gave 1.3 to 7.4 % at tt and 3.3 to 18.0 % at ff_1v26_m40c, and the step runs took 33 to 38 s of
ngspice time a cycle beside the settling runs.

The transistors' tap boundaries are placed by edge_enabler and the line, and the model's by the
window alone. In those earlier step runs at tt and ff_1v26_m40c the transistors' TDC read every edge two taps
above the model's quantiser at the same position, away from the end of the line, and its boundaries
lay within 8 ps (tt) and 25 ps (ff) of the model's modulo a step. The difference comes from the
uneven steps of the transistors' line, which the model does not have. At ff a model started 2/16 or
3/16 of a step before the reading gives 7.7 or 18.0 %, so there the figure rests on the reading to
within about 15 ps. This was not checked at ss_1v14_125c.

A model with the wrong loop gain was run against the true one in the step model itself, on the tt
table with the DCO 1.07 MHz below it (as in the transistor runs), a step of 14/256 and the tt window,
at four start phases (tests/test_loop.py). A model at 0.75 of the loop gain read 23.2 to 24.7 %, and
one at 1.25 read 18.5 to 22.8 %, while the true model started a sixteenth of a step late read at most
1.4 %. The phase error of a loop with a higher gain stays closest to the true one, so model_match
rejects a model at 1.25 of the gain at only some start phases.

The comparison was first made on the deviation of the DCO's phase from the line through the locked
cycles at seven edges after the step, with the model started at 16 delays within a step and the run
kept whose PHE over the locked cycles matched the transistors' trace (the old comparison). The
attempts that led to it are in doc/failures/loop.md.

## CPU time

The `.ci/run` pass of revision 9beb598 took 35.3 minutes and 231.1 CPU-minutes (13,798 s of user time
and 65 s of system time) on this 8-core machine, within the 60 minutes and 240 CPU-minutes that CI may
take, by 8.9 CPU-minutes. The next pass on this machine, of revision 534d280, whose changes were docs,
comments, plots and pending reasons alone, repeated every figure and took 39.9 minutes and 264.4
CPU-minutes (15,790 s of user time and 76 s of system time), over the budget: every run took 10 to
15 % longer, the loop's own ngspice runs too (1,618 s against 1,447 s for the settling run at tt),
so the machine ran slower, not the schedule. The budget is therefore not met with a margin, and it
stands in `signoff/pending` as ci_cpu_budget. The CI's own machine measured 1.10 times this machine's CPU time on the same
benches (the run of revision 3eb7fd4 below, with its dco run at tt stopped at the time-out, against
the pass of be80322), and at that ratio this pass
would take about 254 CPU-minutes there, over the budget; that has not been run. The netlists, lint,
the Python packages and `make test` took the first half minute. signoff takes the bench runs in the
order of the rows that need them, the specification's first, and `.ci/run` gives it ten slots for
adpll, so the dco, tdc and dividers runs and the first model run started at once, and the loop runs
2.3, 5.4 and 6.3 minutes after them as the dividers and tdc runs ended. Every bench but the loop runs
under `nice -n 10`. The spec check took 1,763 s and the two faults 343 s after it. Each item, from
the files of each run (both configurations and all three corners side by side):

| Item | tt | ss_1v14_125c | ff_1v26_m40c | Note |
|---|---|---|---|---|
| loop bench, settling run (42, 26 and 30 reference cycles) | 1,447 s | 824 s | 1,078 s | ngspice elapsed, not niced, so near its CPU time |
| loop bench, step run (27, 29 and 28 reference cycles) | 895 s | 937 s | 1,014 s | ngspice elapsed, beside the settling run |
| loop bench, wall clock | 1,625 s | 1,108 s | 1,260 s | with the code search, the trim search, the 70 ns run in place and one model run |
| model bench, tables and model | 261 + 75 s | 286 + 786 s | 286 + 74 s | CPU time (table_cpu_s, and model_cpu_s less it); the noise decks and the jitter run at ss only |
| model bench, wall clock | 520 s | 1,396 s | 617 s | |
| dco bench, wall clock | 1,531 s | 1,556 s | 1,564 s | one ngspice process under nice: calibration, band ends, the TRK sweeps up and down, the carry runs and the PVT move; 12.9 CPU-minutes alone at tt with two processes |
| acq bench, wall clock | 1,033 s | 1,002 s | 844 s | one ngspice process under nice: band search, TRK ends, the ACQ sweeps and the carry runs |
| tdc bench, wall clock | 438 s | 377 s | 323 s | one ngspice process |
| dividers bench, wall clock | 136 s | 138 s | 126 s | |
| logic bench, wall clock | 118 s | | | no corners |
| ring bench (`signoff/dco_core.toml`), spec check | 179 s for the three corners | | | 102 CPU-seconds alone at tt |
| faults (ACQ unit on the acq bench at three corners, settling monitor on the logic bench) | 343 s wall | | | after every bench, with the machine otherwise idle |

The two transistor runs took 6,195 s of ngspice time over the three corners, 45 % of the pass. On a
20 ns cut of the deck at tt, 57 % of the samples of `perf` fell in the PSP103 model's code and about
10 % more in the maths library it calls, at 4.3 Newton iterations a time point and 659 points, of
which 600 are set by the step limit of a 600 MHz period over 50; vntol at 1e-5 or 1e-4, reltol at
3e-3 or 4e-3, and gear in place of trap changed the iterations by 7 % at most, and so the CPU time
follows the cycles simulated, not the solver's settings.

The passes of this work, on this machine unless named:

| Pass | Elapsed | CPU | Note |
|---|---|---|---|
| be80322 | 33.7 min | 244.7 CPU-minutes (14,600 s user, 81 s system) | 28 settling cycles at tt, step runs to past the peak; SIGNOFF OPEN, over the CPU budget |
| 3eb7fd4, the CI's own machine | 39.6 min, failed | 270 CPU-minutes (16,117 s user, 80 s system) | the dco bench at tt did not finish in its 30 minutes (doc/failures/dco.md); SIGNOFF FAIL |
| feecc3b | 35.9 min | 252.6 CPU-minutes (15,076 s user, 81 s system) | the dco bench without its fresh ACQ and TRK starts, time-outs of 60, 40 and 45 minutes; about twenty processes shared the cores while the loop ran, and the model bench's table runs took 337 to 373 CPU-seconds; SIGNOFF OPEN, over the CPU budget |
| 9beb598 | 35.3 min | 231.1 CPU-minutes (13,798 s user, 65 s system) | the dco and acq benches on one ngspice process and the model bench's tables on two; table runs 261 to 286 CPU-seconds, the logic bench 118 s of wall time against 414; SIGNOFF OPEN |
| 534d280 | 39.9 min | 264.4 CPU-minutes (15,790 s user, 76 s system) | the same benches; every run 10 to 15 % longer, table runs 323 to 355 CPU-seconds; SIGNOFF OPEN, over the CPU budget |

Every figure of the spec check was the same in the last three passes. Cuts that were weighed and not
made: the step run ended two cycles nearer its peak at tt and ff (about 140 s over the corners, and
it would spend the margin kept for the difference between model and transistors); the 200 ns leads
of the stepped sweeps shortened (the plates of off PVT units take over 100 ns at ss_1v14_125c to
settle); one transistor run holding both parts (about 500 s less, but the critical path grows by
the step run's cycles, and it failed the comparison three times before); the noise decks at ss on
fewer processes (the model bench at ss then nears its time-out).

Earlier passes:

| Pass | Elapsed | CPU (user) | Note |
|---|---|---|---|
| first loop, first pass | 44 min | 142 CPU-minutes | the correction row failed at ss, so `signoff/dco_core.toml` did not run |
| first loop, second pass | 54 min | 186 CPU-minutes | both configurations, SIGNOFF OPEN |
| whole logic | 52.5 min | 210 CPU-minutes | both configurations side by side, the model and logic benches and the fault added, SIGNOFF OPEN |
| trtol 7 on the transistor decks | 25.3 min | 134 CPU-minutes (and 0.9 of system time) | the trim deck one line a deck, fitted stand-in delays, the step model from the transistors' locked cycles; SIGNOFF OPEN, model_match met |
| logic for its clock and area | 30.8 min | 156 CPU-minutes (and 1.1 of system time) | the transistor run at 13 reference cycles; SIGNOFF OPEN, 24 of 28 items of adpll |
| two transistor runs, re-placed DCO banks, sigma-delta in the tracking filter (b7b123a) | 55.9 min | 305 CPU-minutes (and 1.4 of system time) | SIGNOFF FAIL on loop_settled at ss and ff |
| pull-downs on the PVT plates, preset codes from the start (5cf8f22) | 58.4 min | 316 CPU-minutes (and 1.7 of system time) | 14 cycles to settle, two runs in place; SIGNOFF OPEN, over the CPU budget |
| one run in place, 12 cycles to settle (2c36bcf) | 37.8 min | 220 CPU-minutes | the old comparison, seven edges after the step; SIGNOFF OPEN |
| a664334 | 35.5 min | 200 CPU-minutes | copies and a pool of one removed; every figure as in 2c36bcf |


## Results

From the `.ci/run` pass of revision 9beb598 (schematic), with 28, 12 and 16 cycles allowed to
settle and the step run 22, 24 and 23 cycles after the write:

| Figure | tt | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| dco_offset_khz | −96.2 | −150.6 | +7.6 | transistor deck cut to 70 ns and read from 50 ns, the searched code held, against that code's own settled run |
| dco_offset_trk_steps | −0.60 | −0.59 | +0.08 |  |
| trk_gain_khz | 160.22 | 254.12 | 97.22 | code search of the bench |
| preset_trk | 32.715 | 24.775 | 24.176 |  |
| fcw_step_lsb | 16 | 17 | 6 |  |
| phase_step_steps | 2.009 | 2.011 | 1.990 | settling run |
| settling_cycles | 26 | 11 | 15 | settling run |
| settle_margin_cycles | 2 | 1 | 1 | settling run |
| final_phase_error_steps | 0.514 | 0.514 | 0.510 | settling run (trace) |
| phase_shift_steps | 0.343 | 1.033 | 0.555 | settling run |
| lock_wander_ps | 41.66 | 22.86 | 25.56 | settling run |
| locked_wander_steps | 0.366 | 0.200 | 0.222 | settling run |
| locked_mhz | 600.12 | 599.99 | 599.96 | settling run |
| ref_spur_dbc | −67.4 | −70.7 | −68.4 | settling run |
| power_analog_mw | 3.412 | 2.292 | 4.966 | settling run |
| preset_error_codes | +0.42 | −0.32 | −0.49 | settling run |
| transistor_count_errors | 0 | 0 | 0 | both runs |
| step_locked_wander_ps | 7.60 | 4.33 | 3.00 | step run |
| trk_change_codes | −20.90 | −14.05 | −13.70 | step run |
| correction_khz_per_code | 159.40 | 249.64 | 95.84 | step run |
| correction_gain_ratio | 0.995 | 0.982 | 0.986 | step run |
| model_error_pct | 2.2 | 0.7 | 2.7 | model against the step run, over the whole response |

Every row of the bench is met at every corner: table_offset within 0.6 TRK steps, settle_margin by
two cycles at tt and one at ss and ff, and model_match at 2.7 % at most. With the off plates held and
the code table taken on a settled ring, the trk held over the settled cycles sat within half a code
of the preset taken from the run in place, against 0.92 to 1.77 codes in the pass of 2c36bcf.
