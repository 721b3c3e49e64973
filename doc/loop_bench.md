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

The `.ci/run` pass of revision 5cf8f22 took 58.4 minutes and 316 CPU-minutes (18,972 s of user time
and 102 s of system time) on this 8-core machine: under the 60 minutes that CI may take and over its
240 CPU-minutes. The netlists, lint, the Python packages and `make test` took the first minute.
signoff takes the bench runs in the order of the rows that need them, the specification's first,
eight at a time, so the dco, tdc and dividers runs started at once and the loop bench, whose rows
come later in the specification, started 7.3 minutes in. Every bench but the loop runs under
`nice -n 10`, which kept the loop's own runs near their pace once it had started. The spec check took
3,256 s and the two faults 206 s after it. Each item's share, from the elapsed times that ngspice and
the model report and from the files of each run (both configurations and all three corners side by
side):

| Item | tt | ss_1v14_125c | ff_1v26_m40c | Note |
|---|---|---|---|---|
| loop bench, settling run (28 reference cycles) | 1,963 s | 1,823 s | 2,012 s | ngspice elapsed |
| loop bench, step run (13 reference cycles) | 1,020 s | 905 s | 1,021 s | ngspice elapsed, beside the settling run |
| loop bench, runs in place (40 and 70 ns) | 153 + 269 s | 143 + 244 s | 152 + 278 s | ngspice elapsed |
| loop bench, wall clock | 2,442 s | 2,284 s | 2,505 s | with code search, trim search and 16 model runs |
| tdc bench, placed, ramp, running and windows decks | 528 + 477 + 207 + 198 s | 628 + 437 + 179 + 157 s | 416 + 486 + 209 + 179 s | ngspice elapsed, under nice; the 16 trim decks took about a minute more |
| tdc bench, wall clock | 815 s | 867 s | 749 s | |
| model bench, tables and model | 494 + 665 s | 573 + 1,822 s | 505 + 696 s | table_cpu_s plus model_cpu_s; the noise decks and the jitter run at ss only |
| dco bench, wall clock | 328 s | 352 s | 332 s | four ngspice processes, every ACQ and TRK code |
| dividers bench, wall clock | 422 s | 437 s | 342 s | |
| ring bench (`signoff/dco_core.toml`), wall clock | 259 s | 299 s | 260 s | four ngspice processes, the band ends |
| logic bench, wall clock | 153 s | | | no corners |
| faults (ACQ unit on the dco bench at three corners, settling monitor on the logic bench) | 206 s wall | | | after every bench |

Against the pass of revision b7b123a the loop bench gained three settling cycles and a longer second
run in place, the transient decks of the dco bench now end at the last edge that they measure (the
same figures to the last digit, about 18 % less CPU alone at tt), and the tdc bench keeps its 33 ps
step only inside the windows that it measures, through a small Verilog-A device (about 23 % less CPU
on its four decks alone at tt, not seen under CI's load). xtrtol 12 and reltol 2e-3 on the transistor
decks saved 3.5 % on a 30 ns cut of the deck at tt in a paired run, against about 11 % each seen
before. What would bring CI under 240 CPU-minutes was not done: the model bench repeats the dco and
tdc decks that the dco and tdc benches run, the dco bench runs again at three corners for the ACQ
fault, and the first run in place could be a reduced deck, since only the second sets the preset.

Earlier passes:

| Pass | Elapsed | CPU (user) | Note |
|---|---|---|---|
| first loop, first pass | 44 min | 142 CPU-minutes | the correction row failed at ss, so `signoff/dco_core.toml` did not run |
| first loop, second pass | 54 min | 186 CPU-minutes | both configurations, SIGNOFF OPEN |
| whole logic | 52.5 min | 210 CPU-minutes | both configurations side by side, the model and logic benches and the fault added, SIGNOFF OPEN |
| trtol 7 on the transistor decks | 25.3 min | 134 CPU-minutes (and 0.9 of system time) | the trim deck one line a deck, fitted stand-in delays, the step model from the transistors' locked cycles; SIGNOFF OPEN, model_match met |
| logic for its clock and area | 30.8 min | 156 CPU-minutes (and 1.1 of system time) | the transistor run at 13 reference cycles (900, 806 and 863 s at tt, ss and ff; bench wall 1,199, 1,043 and 1,098 s), the model bench over 25 FCW codes a corner, 61 logic cases; SIGNOFF OPEN, 24 of 28 items of adpll |
| two transistor runs, re-placed DCO banks, sigma-delta in the tracking filter (b7b123a) | 55.9 min | 305 CPU-minutes (and 1.4 of system time) | the settling and step runs side by side at every corner, the ACQ fault; SIGNOFF FAIL on loop_settled at ss and ff |


## Results

From the `.ci/run` pass of revision 5cf8f22 (schematic), with 14 cycles allowed to settle at every corner:

| Figure | tt | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| dco_offset_khz | −1299.6 | −1368.4 | −1319.4 | transistor deck cut to 40 ns, table's trk held |
| dco_offset_trk_steps | −8.59 | −5.70 | −14.43 |  |
| in_place_refined_khz | 289.0 | 999.5 | 91.4 | second run in place, 70 ns |
| preset_trk | 37.097 | 35.863 | 43.003 |  |
| fcw_step_lsb | 19 | 30 | 11 |  |
| phase_step_steps | 1.937 | 1.804 | 1.989 | settling run |
| settling_cycles | 25 | 11 | 15 | settling run |
| settle_margin_cycles | −11 | 3 | −1 | settling run |
| final_phase_error_steps | 0.514 | 0.514 | 0.510 | settling run (trace) |
| phase_shift_steps | 0.795 | 1.102 | 0.503 | settling run |
| lock_wander_ps | 72.70 | 22.09 | 43.60 | settling run |
| locked_wander_steps | 0.638 | 0.194 | 0.379 | settling run |
| ref_spur_dbc | −74.9 | −76.4 | −73.0 | settling run |
| power_analog_mw | 3.352 | 2.254 | 4.934 | settling run |
| preset_error_codes | −1.40 | −0.86 | −0.96 | settling run |
| transistor_count_errors | 0 | 0 | 0 | both runs |
| step_locked_wander_ps | 5.36 | 12.88 | 4.47 | step run |
| trk_change_codes | −7.95 | −8.44 | −7.14 | step run |
| correction_khz_per_code | 159.73 | 248.93 | 93.53 | step run |
| trk_gain_khz | 151.27 | 240.05 | 91.45 | dco runs of the bench |
| correction_gain_ratio | 1.056 | 1.037 | 1.023 | step run |
| model_offset_khz | −1045.6 | −282.2 | −1295.4 | step run, locked cycles |
| model_shift_steps | 0.9375 | 0.3125 | 0.8750 | model |
| model_phe_mismatch | 0.0000 | 0.0000 | 0.0117 | model |
| model_error_pct | 12.9 | 10.2 | 8.1 | model against the step run |

loop_settled and model_match are met at every corner; settle_margin fails at tt, where the settled
phase wanders by 0.64 steps peak to peak, wider than the band of a quarter step either side of its
mean, and at ff_1v26_m40c, where the phase entered that band one cycle after the settled cycles
began, and stays pending. The first run in place reads the ring from 25 to 40 ns, while the plates
of the off PVT units are still pumping up from their operating point, so dco_offset_khz there reads
low (at ss_1v14_125c −1,368 kHz against −247 kHz read from 60 ns in a signoff sim of the same
circuit), and the second run lands up to 1 MHz from 600 MHz; the preset takes that reading over the
table's local TRK gain, and the trk held over the settled cycles sat 1.40, 0.86 and 0.96 codes below
it. The step responses are printed by the bench as step_transistor_ps_N and step_model_ps_N.
