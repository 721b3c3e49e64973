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
| ss_1v14_125c | 16 to 18 | 22 | 27 |
| ff_1v26_m40c | 16 to 19 | 23 | 28 |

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

The bench was run once at each corner (`signoff sim signoff/adpll.toml loop --corner CORNER`,
schematic, not in CI). The tt run was made with 23 cycles after the write and the peak taken at the
largest value, and its figures below are read again from the same run's files with the bench's own
functions over the first 22 cycles. The other two runs were made as configured.

| Figure | tt | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| dco_offset_khz | −1053.9 | −343.5 | −1299.6 |
| dco_offset_trk_steps | −6.97 | −1.43 | −14.21 |
| preset_trk | 37.146 | 35.962 | 43.314 |
| fcw_step_lsb | 19 | 29 | 11 |
| step_run_cycles | 28 | 27 | 28 |
| step_elapsed_s | 1,056 | 889 | 1,048 |
| step_trk_least | 12 | 11 | 17 |
| correction_gain_ratio | 1.017 | 0.995 | 1.027 |
| step_locked_delay_ps | 1573.9 | 160.2 | 1402.5 |
| step_locked_delay_spread_ps | 3.3 | 7.7 | 3.3 |
| model_tap_margin_ps | 43.6 | 14.8 | 17.1 |
| model_candidates | 1 | 1 | 1 |
| step_transistor_peak_cycle | 18 | 17 | 16 |
| step_model_peak_cycle | 17 | 18 | 15 |
| model_error_pct | 1.3 | 1.2 | 3.3 |
| model_error_pct, 16 starts across one TDC step about the reading | 1.3 to 7.4 | not run | 3.3 to 18.0 |

The transistors' largest values fell at cycles 21, 19 and 17, on the flat top. The step runs took 33 to 38 s of ngspice time a cycle beside the settling runs on this machine.
At the 46.7 to 52.5 s a cycle of the CI pass of a664334, the 14, 14 and 15 cycles that the step runs
gain cost about 36 CPU-minutes over the three corners (an estimate, not yet measured in CI).

The transistors' tap boundaries are placed by edge_enabler and the line, and the model's by the
window alone. In the step runs at tt and ff_1v26_m40c the transistors' TDC read every edge two taps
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
kept whose PHE over the locked cycles matched the transistors' trace (the old comparison). The CPU
figures and the model rows of the results below come from it. The attempts that led to it are in
doc/failures/loop.md.

## CPU time

The `.ci/run` pass of revision 2c36bcf took 37.8 minutes and 220 CPU-minutes (13,189 s of user time
and 71 s of system time) on this 8-core machine, within the 60 minutes and 240 CPU-minutes that CI may
take. The netlists, lint, the Python packages and `make test` took the first half minute. signoff
takes the bench runs in the order of the rows that need them, the specification's first, and
`.ci/run` gives it ten slots for adpll, so the dco, tdc and dividers runs and the first model run
started at once and the three loop runs started 4.7 to 6.0 minutes after signoff, as the dividers and
dco runs ended. Every bench but the loop runs under `nice -n 10`, so the loop's own runs kept their pace. The
spec check took 2,132 s and the two faults 110 s after it. Each item's share, from the elapsed times
that ngspice and the model report and from the files of each run (both configurations and all three
corners side by side):

| Item | tt | ss_1v14_125c | ff_1v26_m40c | Note |
|---|---|---|---|---|
| loop bench, settling run (26, 26 and 28 reference cycles) | 1,383 s | 1,264 s | 1,494 s | ngspice elapsed |
| loop bench, step run (13 reference cycles, the old comparison) | 713 s | 650 s | 732 s | ngspice elapsed, beside the settling run |
| loop bench, run in place (70 ns) | 231 s | 223 s | 225 s | ngspice elapsed |
| loop bench, wall clock | 1,656 s | 1,539 s | 1,770 s | with code search, trim search and 16 model runs (the old comparison) |
| tdc bench, placed, ramp, running and windows decks | 596 + 359 + 243 + 69 s | 730 + 332 + 163 s | 479 + 389 + 291 s | ngspice elapsed under nice, one deck at a time; the ungated running deck at tt only |
| tdc bench, wall clock | 1,354 s | 1,323 s | 1,246 s | with the 16 trim decks |
| model bench, tables and model | 384 + 160 s | 464 + 864 s | 407 + 136 s | CPU time (table_cpu_s, and model_cpu_s less it); the noise decks and the jitter run at ss only, beside the model cases |
| model bench, wall clock | 774 s | 1,269 s | 1,012 s | |
| dco bench, wall clock | 327 s | 407 s | 360 s | two ngspice processes, every ACQ and TRK code |
| acq bench, wall clock | 212 s | 257 s | 180 s | two ngspice processes, the band search and the 32 ACQ codes |
| dividers bench, wall clock | 270 s | 283 s | 279 s | |
| ring bench (`signoff/dco_core.toml`), wall clock | 255 s | 279 s | 251 s | one ngspice process, the band ends |
| logic bench, wall clock | 345 s | | | no corners |
| faults (ACQ unit on the acq bench at three corners, settling monitor on the logic bench) | 110 s wall | | | after every bench |

Against the pass of revision 5cf8f22 (58.4 minutes, 316 CPU-minutes) the loop bench presets trk from
one run in place of 70 ns instead of runs of 40 and 70 ns, and its settling run allows 12 cycles at tt
and ss instead of 14. The ACQ fault reruns the acq bench, which finds its band in six DCO runs at most
and sweeps the 32 ACQ codes, instead of the dco bench's 162 runs. The model bench runs its model cases
beside the noise decks and the jitter run, and the tdc bench runs its ungated deck at tt only, the
gating row's corner. The dco bench runs two ngspice processes instead of four, the ring bench one
instead of two and the tdc bench one instead of two, so that fewer processes share the cores while
the loop runs: the model bench's table runs took 384 to 464 CPU-seconds against 494 to 573, and the
transistor runs 49 to 55 s a reference cycle against 65 to 79. A single transistor run, with the FCW
step after the settled cycles, would save seven more cycles a corner, but it failed the model
comparison again (doc/failures/loop.md, "The single transistor run with the plates pulled down").

The later pass of revision a664334, which only removed copies and a pool of one from the benches,
repeated every figure of the spec check and took 35.5 minutes and 200 CPU-minutes (11,980 s of user
time and 67 s of system time), with the settling runs at 1,312, 1,214 and 1,450 s and the step runs at
660, 607 and 683 s.

Earlier passes:

| Pass | Elapsed | CPU (user) | Note |
|---|---|---|---|
| first loop, first pass | 44 min | 142 CPU-minutes | the correction row failed at ss, so `signoff/dco_core.toml` did not run |
| first loop, second pass | 54 min | 186 CPU-minutes | both configurations, SIGNOFF OPEN |
| whole logic | 52.5 min | 210 CPU-minutes | both configurations side by side, the model and logic benches and the fault added, SIGNOFF OPEN |
| trtol 7 on the transistor decks | 25.3 min | 134 CPU-minutes (and 0.9 of system time) | the trim deck one line a deck, fitted stand-in delays, the step model from the transistors' locked cycles; SIGNOFF OPEN, model_match met |
| logic for its clock and area | 30.8 min | 156 CPU-minutes (and 1.1 of system time) | the transistor run at 13 reference cycles (900, 806 and 863 s at tt, ss and ff; bench wall 1,199, 1,043 and 1,098 s), the model bench over 25 FCW codes a corner, 61 logic cases; SIGNOFF OPEN, 24 of 28 items of adpll |
| two transistor runs, re-placed DCO banks, sigma-delta in the tracking filter (b7b123a) | 55.9 min | 305 CPU-minutes (and 1.4 of system time) | the settling and step runs side by side at every corner, the ACQ fault; SIGNOFF FAIL on loop_settled at ss and ff |
| pull-downs on the PVT plates, preset codes from the start (5cf8f22) | 58.4 min | 316 CPU-minutes (and 1.7 of system time) | 14 cycles to settle, two runs in place; SIGNOFF OPEN, over the CPU budget |


## Results

From the `.ci/run` pass of revision 2c36bcf (schematic), with 12 cycles allowed to settle at tt and
ss_1v14_125c and 14 at ff_1v26_m40c:

| Figure | tt | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| dco_offset_khz | −1074.9 | −332.7 | −1305.5 | transistor deck cut to 70 ns and read from 50 ns, the table's trk for 600 MHz held, against the interpolated table |
| dco_offset_trk_steps | −7.11 | −1.39 | −14.28 |  |
| preset_trk | 37.284 | 35.917 | 43.379 |  |
| fcw_step_lsb | 19 | 30 | 11 |  |
| phase_step_steps | 1.968 | 1.804 | 2.008 | settling run |
| settling_cycles | 23 | 10 | 15 | settling run |
| settle_margin_cycles | −11 | 2 | −1 | settling run |
| final_phase_error_steps | 0.514 | 0.514 | 0.510 | settling run (trace) |
| phase_shift_steps | 0.979 | 1.192 | 0.598 | settling run |
| lock_wander_ps | 66.23 | 20.46 | 56.38 | settling run |
| locked_wander_steps | 0.581 | 0.179 | 0.491 | settling run |
| ref_spur_dbc | −82.0 | −77.4 | −64.3 | settling run |
| power_analog_mw | 3.351 | 2.254 | 4.935 | settling run |
| preset_error_codes | −1.48 | −0.92 | −1.77 | settling run |
| transistor_count_errors | 0 | 0 | 0 | both runs |
| step_locked_wander_ps | 6.19 | 12.88 | 6.43 | step run |
| trk_change_codes | −7.90 | −8.15 | −6.89 | step run |
| correction_khz_per_code | 159.64 | 250.91 | 94.16 | step run |
| trk_gain_khz | 151.27 | 240.05 | 91.45 | dco runs of the bench |
| correction_gain_ratio | 1.055 | 1.045 | 1.030 | step run |
| model_offset_khz | −1052.9 | −282.2 | −1295.4 | step run, locked cycles |
| model_shift_steps | 0.9375 | 0.3125 | 0.0000 | model, the old comparison |
| model_phe_mismatch | 0.0000 | 0.0000 | 0.0117 | model, the old comparison |
| model_error_pct | 16.5 | 11.4 | 1.8 | model against the step run, the old comparison |

loop_settled and model_match are met at every corner. settle_margin fails at tt and ff_1v26_m40c and
stays pending. The loop's own reading holds at −0.51 steps over the settled cycles at every corner,
but at tt the DCO's phase still falls by about 0.06 steps a cycle over them (0.58 steps in all) while
the integral path walks trk down from the preset (preset_error_codes), so it leaves the band of a
quarter step about its mean; at ff_1v26_m40c it entered that band one cycle after the settled cycles
began. The run in place reads the ring once the plates of the off PVT units have settled, and the trk
held over the settled cycles sat 1.48, 0.92 and 1.77 codes below the preset taken from it. The step
responses of the old comparison were printed by the bench as step_transistor_ps_N and step_model_ps_N.
