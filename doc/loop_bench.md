# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/adpll.toml`) measures the blocks it needs
at its corner and then runs the loop with the logic in d_cosim. Benches share no results, so each run
of the bench finds its own presets:

| Preset | Source |
|---|---|
| pvt, acq, trk table | `dco_codes.find_codes` at 600 MHz on dco_core and dco_buf (about 9 DCO runs) |
| trk for a frequency | linear interpolation in the measured trk table (trk 0, 16, 32, 48, 63) |
| offset of the DCO in the loop | the transistor deck cut to 70 ns and read from 50 ns, with regT at zero so that trk holds the table's trk for 600 MHz |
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
| step | 2 to 6 | released in lock at FCW 12, four locked cycles | step_locked_wander_ps |
| step | 5 to 12 | the FCW written at ckr 5, trk first answers at ckr 6, eight cycles follow | correction_gain_ratio, model_error_pct |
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
50 ns. It holds the table's trk for 600 MHz and gives the offset of the DCO in the loop
(dco_offset_khz), and the preset is the code that the table gives for 600 MHz less that offset. The supplies
ramp up in 2 ns and the wrapper holds dco_en low until the first edge of ref_b, as RESET does on the
chip. preset_error_codes is the time-weighted trk over the settled cycles less the preset.

In the step run the FCW steps down by 1/8, or by the largest multiple of 1/256 within 80 % of half the TRK range at
the corner's regT where that is less (fcw_step_lsb), because the logic restarts at PVT after a larger
change. The correction is judged on the DCO itself: its frequency from the ring taps over the last
two reference cycles, less that over the locked cycles, divided by the change of the time-weighted
trk code over the same spans, and over the TRK gain of the corner's code table. A TRK bank that is
cut gives a ratio near zero and a reversed one a negative ratio, while a reference ramp alone still
moves trk.

The model comparison is made on the step run, on the DCO's output, not on the phase error, because
just after an FCW step PHE is mostly the reference ramp that the step imposes. In each run the DCO
phase at the reference edges of ckr 2 to 6 gives a line, and the deviation of the DCO phase from
that line at every later reference edge is taken in seconds of the locked period
(step_transistor_ps_N and step_model_ps_N). model_error_pct is the largest difference of the two
deviations over the transistors' largest deviation. The model's DCO runs at the frequency that the
transistors' ring ran at over the locked cycles, at their time-weighted trk code (model_offset_khz
against the code table), and since where the DCO sits within a TDC step decides when the quantised
PHE moves, the model runs with its DCO started at 16 delays evenly within one step (four processes)
and keeps the run whose PHE over the locked cycles matches the transistors' trace (model_shift_steps,
model_phe_mismatch). smp follows the window by the in-place run's delay. The attempts that led here
are in doc/failures/loop.md.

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
| loop bench, step run (13 reference cycles) | 713 s | 650 s | 732 s | ngspice elapsed, beside the settling run |
| loop bench, run in place (70 ns) | 231 s | 223 s | 225 s | ngspice elapsed |
| loop bench, wall clock | 1,656 s | 1,539 s | 1,770 s | with code search, trim search and 16 model runs |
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
| dco_offset_khz | −1074.9 | −332.7 | −1305.5 | transistor deck cut to 70 ns and read from 50 ns, table's trk held |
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
| model_shift_steps | 0.9375 | 0.3125 | 0.0000 | model |
| model_phe_mismatch | 0.0000 | 0.0000 | 0.0117 | model |
| model_error_pct | 16.5 | 11.4 | 1.8 | model against the step run |

loop_settled and model_match are met at every corner. settle_margin fails at tt and ff_1v26_m40c and
stays pending. The loop's own reading holds at −0.51 steps over the settled cycles at every corner,
but at tt the DCO's phase still falls by about 0.06 steps a cycle over them (0.58 steps in all) while
the integral path walks trk down from the preset (preset_error_codes), so it leaves the band of a
quarter step about its mean; at ff_1v26_m40c it entered that band one cycle after the settled cycles
began. The run in place reads the ring once the plates of the off PVT units have settled, and the trk
held over the settled cycles sat 1.48, 0.92 and 1.77 codes below the preset taken from it. The step
responses are printed by the bench as step_transistor_ps_N and step_model_ps_N.
