# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/adpll.toml`) measures the blocks it needs
at its corner and then runs the loop with the logic in d_cosim. Benches share no results, so each run
of the bench finds its own presets:

| Preset | Source |
|---|---|
| pvt, acq, trk table | `dco_codes.find_codes` at 600 MHz on dco_core and dco_buf (about 9 DCO runs) |
| trk for a frequency | linear interpolation in the measured trk table (trk 0, 16, 32, 48, 63) |
| offset of the DCO in the loop | the transistor deck cut to 40 ns and read from 25 ns, with regT at zero so that trk holds the table's trk for 600 MHz |
| regT | f_ref over the TRK gain fitted at trk 16, 32 and 48 |
| cs, va, TDC step, window | `tdc.trim_search`: the trim deck, then one gated cycle of the TDC |
| T_V | 1/(f · step) |
| smp after the window, for the model | the same 40 ns deck |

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

A single run of both parts, with the FCW step after the ten settled cycles, was tried first and
failed the model comparison (doc/failures/loop.md, "Settling of the whole transistor run"): the phase
still creeps over the settled cycles, and the line through them, on which the FCW step's response
is read, is bent by it.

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

The trk preset comes from two runs of the transistor deck with regT at zero, so that trk holds its
code. The wrapper shows the DCO its preset codes from the start, and the plates of off PVT units settle
within about 45 ns of the ring's start at ss_1v14_125c, so the first run, which only picks the code
for the second, is read from 25 to 40 ns, and the second is cut to 70 ns and read from 50 ns. The first holds the table's trk for 600 MHz and gives the offset of the DCO in the
loop (dco_offset_khz); the second holds the code that the table gives for 600 MHz less that offset,
and the preset is that code moved by the second run's error over the table's local TRK gain
(in_place_refined_khz), since the ring in place moves by a little more or less per code than the
table says. The supplies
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

The `.ci/run` pass of revision b7b123a took 55.9 minutes and 305 CPU-minutes (18,294 s of user time
and 84 s of system time) on this 8-core machine, over the 240 CPU-minutes that CI may take and under
its 60 minutes. Each bench's share, from the elapsed times that ngspice and the model report in that
pass (benches of all three corners and both configurations running side by side, so a figure under
load runs up to about 1.5 times its time alone):

| Item | tt | ss_1v14_125c | ff_1v26_m40c | Note |
|---|---|---|---|---|
| loop bench, settling run (26 reference cycles) | 1,952 s | 1,771 s | 1,958 s | ngspice elapsed |
| loop bench, step run (13 reference cycles) | 978 s | 876 s | 1,018 s | ngspice elapsed, beside the settling run |
| loop bench, two runs in place (40 ns each) | 417 s | 314 s | 345 s | ngspice elapsed |
| loop bench, wall clock | 2,464 s | 2,172 s | 2,367 s | with code search, trim search and 16 model runs |
| tdc bench, every deck | 1,326 s | 1,393 s | 1,296 s | ngspice elapsed; the step in place and the steady windows added about 280 s a corner |
| model bench, tables and model | 1,052 s | 2,042 s | 1,004 s | table_cpu_s plus model_cpu_s; the noise decks and the jitter run at ss only |
| dco bench, wall clock | 293 s | 315 s | 299 s | four ngspice processes, every ACQ and TRK code |
| dividers bench, wall clock | 360 s | 361 s | 269 s | |
| logic bench, wall clock | 181 s | | | no corners |
| faults (ACQ unit on the dco bench at three corners, settling monitor on the logic bench) | 216 s wall | | | after every bench |

The loop bench is the critical path and starts first. Its two transistor runs cost about 2,900 s of
ngspice time a corner, some 145 CPU-minutes over the three corners, against about 47 for the 13-cycle
run and the stand-in settling run that they replace. The settling run needs about 60 to 75 s a
reference cycle; a coarser time step did not help (period/25 in place of period/50 saved 7 % on the
40 ns deck at tt and moved the ring by 1.75 MHz; reltol 2e-3 and xtrtol 12 saved about 11 % each and
moved it by 14 to 17 kHz; ad hoc runs). What would bring CI back under 240 CPU-minutes was not done:
the dco and model benches each sweep every ACQ and TRK code of the sweep band, the tdc bench measures
the step in place, and the model bench repeats the dco and tdc decks that the dco and tdc benches run.

Earlier passes:

| Pass | Elapsed | CPU (user) | Note |
|---|---|---|---|
| first loop, first pass | 44 min | 142 CPU-minutes | the correction row failed at ss, so `signoff/dco_core.toml` did not run |
| first loop, second pass | 54 min | 186 CPU-minutes | both configurations, SIGNOFF OPEN |
| whole logic | 52.5 min | 210 CPU-minutes | both configurations side by side, the model and logic benches and the fault added, SIGNOFF OPEN |
| trtol 7 on the transistor decks | 25.3 min | 134 CPU-minutes (and 0.9 of system time) | the trim deck one line a deck, fitted stand-in delays, the step model from the transistors' locked cycles; SIGNOFF OPEN, model_match met |
| logic for its clock and area | 30.8 min | 156 CPU-minutes (and 1.1 of system time) | the transistor run at 13 reference cycles (900, 806 and 863 s at tt, ss and ff; bench wall 1,199, 1,043 and 1,098 s), the model bench over 25 FCW codes a corner, 61 logic cases; SIGNOFF OPEN, 24 of 28 items of adpll |
| two transistor runs, re-placed DCO banks, sigma-delta in the tracking filter | 55.9 min | 305 CPU-minutes (and 1.4 of system time) | the settling and step runs side by side at every corner, the ACQ fault; SIGNOFF FAIL on loop_settled at ss and ff |

## Results

From the `.ci/run` pass of revision b7b123a (schematic), with 12 cycles allowed to settle at every corner:

| Figure | tt | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| dco_offset_khz | −737.9 | 410.1 | −1651.2 | transistor deck cut to 40 ns, table's trk held |
| dco_offset_trk_steps | −4.88 | 1.70 | −18.09 |  |
| in_place_refined_khz | −48.8 | −17.5 | 86.7 | second run in place |
| preset_trk | 40.321 | 27.073 | 48.055 |  |
| fcw_step_lsb | 19 | 31 | 11 |  |
| phase_step_steps | 2.022 | 2.008 | 2.015 | settling run |
| settling_cycles | 13 | 11 | 23 | settling run |
| settle_margin_cycles | −1 | 1 | −11 | settling run |
| final_phase_error_steps | 0.514 | 1.541 | 1.530 | settling run (trace) |
| phase_shift_steps | 0.674 | 1.706 | 0.962 | settling run |
| lock_wander_ps | 47.62 | 34.23 | 99.62 | settling run |
| locked_wander_steps | 0.418 | 0.300 | 0.867 | settling run |
| ref_spur_dbc | −57.6 | −64.6 | −61.8 | settling run |
| power_analog_mw | 3.301 | 2.212 | 4.862 | settling run |
| preset_error_codes | −1.23 | −2.01 | −3.79 | settling run |
| transistor_count_errors | 0 | 0 | 0 | both runs |
| step_locked_wander_ps | 11.18 | 17.86 | 4.27 | step run |
| trk_change_codes | −8.27 | −8.63 | −7.25 | step run |
| correction_khz_per_code | 147.79 | 220.47 | 87.52 | step run |
| trk_gain_khz | 151.13 | 240.98 | 91.29 | dco runs of the bench |
| correction_gain_ratio | 0.978 | 0.915 | 0.959 | step run |
| model_offset_khz | −703.8 | 540.5 | −1593.4 | step run, locked cycles |
| model_shift_steps | 0.1250 | 0.8125 | 0.8750 | model |
| model_phe_mismatch | 0.0000 | 0.0000 | 0.0117 | model |
| model_error_pct | 1.6 | 19.1 | 9.9 | model against the step run |

loop_settled fails at ss_1v14_125c and ff_1v26_m40c and settle_margin at tt and ff_1v26_m40c (doc/failures/loop.md, "Settled phase error at ss and ff in the CI pass of the two runs"). The step responses are printed by the bench as step_transistor_ps_N and step_model_ps_N.
