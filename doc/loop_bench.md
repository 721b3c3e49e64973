# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/adpll.toml`) measures the blocks it needs
at its corner and then runs the loop with the logic in d_cosim. Benches share no results, so each run
of the bench finds its own presets:

| Preset | Source |
|---|---|
| pvt, acq, trk table | `dco_codes.find_codes` at 600 MHz on dco_core and dco_buf (about 9 DCO runs) |
| trk for a frequency | linear interpolation in the measured trk table (trk 0, 16, 32, 48, 63) |
| offset of the DCO in the loop | the transistor deck cut to 40 ns, with regT at zero so that trk holds the table's trk for 600 MHz |
| regT | f_ref over the TRK gain fitted at trk 16, 32 and 48 |
| cs, va, TDC step, window | `tdc.trim_search`: the trim deck, then one gated cycle of the TDC |
| T_V | 1/(f · step) |
| smp after the window, for the model | the same 40 ns deck |

The logic is the product RTL (adpll_ctrl) behind `rtl/adpll_cosim.sv`. The wrapper starts the DCO
on the first reference edge, shows the line the preset trim code and holds the ckr and ckv8 domains in
reset until the release, then loads the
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

The trk preset comes from two runs of the transistor deck cut to 40 ns with regT at zero, so that trk
holds its code. The first holds the table's trk for 600 MHz and gives the offset of the DCO in the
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

Elapsed times that ngspice reported in the loop bench of the `.ci/run` pass on a fresh clone of the
revision that moved the transistor decks to trtol 7, with the benches of all three corners and both
configurations running side by side on eight cores; the pass before it (the revision that landed
the whole logic, trtol 1) is beside it. Passes of nearly the same decks have moved by 15 to 70 % on
the same machine with its load, so these figures move by that much.

| Run | tt | ss_1v14_125c | ff_1v26_m40c | before (tt, ss, ff) |
|---|---|---|---|---|
| transistor run, ten reference cycles, KLU, xtrtol=7 | 668 s (6,572 points) | 611 s (6,404) | 690 s (6,809) | 1,652, 1,296, 1,862 s (11,854 points at tt) |
| transistor deck cut to 40 ns, trk held | 146 s | 121 s | 156 s | 383, 297, 403 s |
| settling run, 36 reference cycles, KLU, trtol 1 | 74 s | 77 s | 109 s | 151, 138, 117 s |
| step model, 16 start delays | about 30 s of CPU | | | one run |
| whole bench, wall clock | 914 s | 801 s | 897 s | 2,201, 1,738, 2,392 s |

| Pass | Elapsed | CPU (user) | Note |
|---|---|---|---|
| first loop, first pass | 44 min | 142 CPU-minutes | the correction row failed at ss, so `signoff/dco_core.toml` did not run |
| first loop, second pass | 54 min | 186 CPU-minutes | both configurations, SIGNOFF OPEN |
| whole logic | 52.5 min | 210 CPU-minutes | both configurations side by side, the model and logic benches and the fault added, SIGNOFF OPEN |
| trtol 7 on the transistor decks | 25.3 min | 134 CPU-minutes (and 0.9 of system time) | the trim deck one line a deck, fitted stand-in delays, the step model from the transistors' locked cycles; SIGNOFF OPEN, model_match met |
| logic for its clock and area | 30.8 min | 156 CPU-minutes (and 1.1 of system time) | the transistor run at 13 reference cycles (900, 806 and 863 s at tt, ss and ff; bench wall 1,199, 1,043 and 1,098 s), the model bench over 25 FCW codes a corner, 61 logic cases; SIGNOFF OPEN, 24 of 28 items of adpll |

Three changes brought the pass under 150 CPU-minutes. ngspice lowers trtol from 7 to 1 in
any deck with an XSPICE device, so the transistor decks had taken time steps of 17 ps on average
under a truncation tolerance seven times tighter than the other decks'; `.options xtrtol=7` gives
them the trtol of every other deck of the benches, and the transistor run fell from 11,854 to 6,572 time
points at tt. The settling run keeps trtol 1, since at 7 its event stand-ins met time steps that
ngspice rejected after Icarus had moved on (doc/failures/loop.md). The ring runs about 0.045 %
slower at trtol 7 (ad hoc runs on the first 18 ns of the deck), which the in-place offset takes up:
it moved from −114, +1,195 and −989 kHz to −757, +703 and −1,573 kHz at tt, ss and ff. And the
TDC trim deck, which held all 16 lines in one transient so that every line's edges set every
line's time step, runs one line a deck, stopped once the tap after the last one read has crossed:
at tt that took 43 s of CPU against 72 s, with the same steps to 0.02 ps. The tdc, model and loop
benches each run it. Three ramp cycles in place of four would have saved 166 s of CPU a corner in
the tdc bench, but moved the gating ratio at tt from 0.3187 to 0.3236 against the row's 0.3333, so
the bench keeps four (ad hoc run).

KLU was tried on the transient decks and kept there. On the first 50 ns of the transistor run at tt
it took 349 s against 386 s for the default solver (9 % less), on ten cycles of the settling run
17.5 s against 25.0 s, and on the dividers bench at tt 147 s against 152 s, with equal figures in each
pair. On the ring bench at tt, whose decks hold only the DCO, it gave no gain (144 s of CPU against
137 s), so the dco and ring decks keep the default solver. It is not used on .noise, which it breaks.

## Results

From the `.ci/run` pass of revision 432ed09, which reworked the logic for its clock and area, with the transistor run at 13 reference cycles (schematic):

| Figure | tt | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| dco_offset_khz | −756.5 | +703.3 | −1572.9 | transistor deck cut to 40 ns |
| preset_trk | 33.11 | 32.41 | 48.75 | |
| fcw_step_lsb | 19 | 30 | 11 | |
| stand_in_ref_b_ps, stand_in_ckv8_ps, stand_in_smp_settle_ps | 268, 273, 1053 | 329, 380, 1279 | 219, 192, 779 | transistor deck cut to 40 ns |
| lock_wander_ps | 23 | 34 | 21 | settling |
| final_phase_error_steps | 0.514 | 0.514 | 0.510 | settling |
| settling_cycles | 13 | 13 | 14 | settling |
| transistor_count_errors | 0 | 0 | 0 | transistors |
| transistor_wander_ps | 22.7 | 12.7 | 1.7 | transistors |
| locked_wander_steps | 0.199 | 0.111 | 0.015 | transistors |
| locked_phe_steps | 0.457 | 0.457 | 0.453 | transistors (trace) |
| ref_spur_dbc | −59.1 | −62.7 | −56.4 | transistors |
| power_analog_mw | 3.30 | 2.21 | 4.87 | transistors |
| trk_change_codes | −7.77 | −8.37 | −7.50 | transistors |
| correction_khz_per_code | 163.4 | 240.0 | 87.0 | transistors |
| trk_gain_khz (code table) | 151.7 | 239.9 | 91.2 | dco runs of the bench |
| correction_gain_ratio | 1.077 | 1.000 | 0.954 | transistors |
| model_offset_khz | −599.2 | +744.9 | −1598.4 | transistors, locked cycles |
| model_shift_steps, model_phe_mismatch | 0.688, 0 | 0.375, 0 | 0.813, 0.0117 | step model |
| model_error_pct | 6.8 | 4.3 | 6.9 | model step against transistors |

The locked PHE now stays below one step at every corner (L2). At ff no start delay reproduces the
transistors' PHE exactly: every one reads 9/256 of a period where the transistors read 8/256, one
step of the PHE word, so all sixteen tie and the commonest trace is kept. At tt the wander over the
four locked cycles is 22.7 ps, a fifth of a TDC step (28.5 ps in the pass at trtol 7 before the
logic was reworked, 7.5 ps at trtol 1); the row allows 250 ps and one step. The spur comes from four reference cycles of a
noiseless run, so it shows deterministic coupling only. Every figure is from the schematic.
