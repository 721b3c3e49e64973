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
| delays of the settling run's stand-ins | the same 40 ns deck: ref_in to ref_b, ckv to ckv8, and smp after the window |

The logic is the product RTL (adpll_ctrl) behind `rtl/adpll_cosim.sv`. The wrapper starts the DCO
on the first reference edge, shows the line the preset trim code and holds the ckr and ckv8 domains in
reset until the release, then loads the
state that calibration would have left (TRK, the preset codes, T_V, regT, the trim code and the
register fields with trim_auto and gain_auto clear) and writes one trace line a reference cycle. The
FCW step is written into the register block and into the ckr domain's copy of the fields on a known
cycle, as a register write would arrive a few cycles after it was made.

## Runs

A transistor loop that runs until settled is the run the specification asks for first. All nine
leaves, logic_io and the logic cost about 150 ms a time point (about 1,800 PSP devices, every one
evaluated at every Newton iteration), so a run of a few hundred reference cycles would take many hours
a corner. The bench therefore makes the two runs that stand in its place.

| Run | Blocks | Content | Figures |
|---|---|---|---|
| settling | event stand-ins (benches/models/) for dco_core and dco_buf, vpa_div8, the TDC and its edge blocks, and ref_buf, fitted to the corner's DCO and TDC runs and to the delays of the 40 ns deck; logic_io and the logic | FCW 12 locked from the presets, the reference phase stepped late by four TDC steps at cycle 6, 36 reference cycles | lock_wander_ps, final_phase_error_steps, settling_cycles |
| transistors | all nine leaves (spice/adpll_analog.sp), logic_io and the logic; each supply through 1 nH and 0.5 Ω with 100 pF of MIM | FCW 12 locked at reset release, stepped down from ckr 5, ten reference cycles | transistor_count_errors, transistor_wander_ps, locked_wander_steps, ref_spur_dbc, power_analog_mw, correction_gain_ratio |
| model step | the loop model (model/) around the same logic under cocotb, its DCO from the bench's trk table shifted to the transistors' frequency over their locked cycles, its TDC at the bench's trim code, 16 start delays within one TDC step | the transistor run's presets, release and FCW step | model_error_pct |

The settling run replaces the TDC, its edge blocks and ref_buf as well as the oscillator and
dividers, which the specification does not allow, and that stands in `signoff/pending`. Its
stand-ins take the corner's delays from the 40 ns transistor deck: ref_in to ref_b for ref_buf, ckv to
ckv8 for vpa_div8 (less its flip-flop's 20 ps), and smp after the window for the TDC. They had held
100 ps, 40 ps and 0.5 ns at every corner; at ss_1v14_125c the deck gave 329 ps, 380 ps and 1.28 ns.

The transistor run starts in lock. The supplies ramp up in 2 ns and the co-simulation wrapper holds
dco_en low until the first edge of ref_b, as RESET does on the chip, because a ring that powers up
enabled can settle in its common-mode state. The trk preset is the code table's trk for 600 MHz
shifted by the offset of the DCO in the loop. That offset comes from the transistor deck itself, cut
to 40 ns with regT at zero so that trk holds the table's code, over 25 to 40 ns. Reduced decks did
not serve: a deck of the DCO with kit drivers on its code pins read 250 kHz low at tt from its coarser
time step, and 1.2 MHz high at ss_1v14_125c for a reason inside logic_io that was not found
(doc/failures/loop.md).

The locked cycles are the reference edges read at ckr 2 to 6, four cycles. Over them the bench takes
the wander (peak-to-peak delay from reference edge to DCO edge, also in TDC steps), the spur and the
analog power. The FCW steps down at ckr 5, so trk first moves at ckr 6. The step is 1/8, or the
largest multiple of 1/256 within 80 % of half the TRK range at the corner's regT where that is less
(fcw_step_lsb), because the logic restarts at PVT after a larger change. A step of 1/16 had moved trk
by only 1.2 codes at ss_1v14_125c, where the ring also drifted up by about 0.2 MHz over the run, and
the ratio came out at 0.495. The correction is
judged on the DCO itself: its frequency from the ring taps over the last two reference cycles, less
that over the locked cycles, divided by the change of the time-weighted trk code over the same spans,
and over the TRK gain of the corner's code table. A TRK bank that is cut gives a ratio near zero and
a reversed one a negative ratio, while a reference ramp alone still moves trk. The count is checked
on every cycle (the VPA count advance against the DCO edges between cks edges).

The model step compares the phase response on the DCO's output, not on the phase error, because
just after an FCW step PHE is mostly the reference ramp that the step imposes. In each run the DCO
phase at the reference edges of ckr 2 to 6 gives a line, and the deviation of the DCO phase from
that line at every later reference edge is taken in seconds of the locked period (step_transistor_ps_N
and step_model_ps_N). model_error_pct is the largest difference of the two deviations over the
transistors' largest deviation. Two choices set the model's starting state from the transistor run's
cycles before the step, and nothing after it. The model's DCO runs at the frequency that the
transistors' ring ran at over the locked cycles, at their time-weighted trk code (model_offset_khz
against the code table), because the in-place offset is taken several codes away from the preset.
And since where the DCO sits within a TDC step decides when the quantised PHE moves, the model runs
with its DCO started at 16 delays evenly within one step and keeps the run whose PHE over ckr 2 to 5
matches the transistors' trace, the middle of the longest run of matches (model_shift_steps,
model_phe_mismatch). smp follows the window by the in-place run's delay; it moves only the count's
sampling time. The attempts that led here are in doc/failures/loop.md.

## CPU time

Elapsed times that ngspice reported in the loop bench of the `.ci/run` pass on a fresh clone of the
revision that landed the whole logic, with the benches of all three corners and both configurations
running side by side on eight cores. Earlier passes of nearly the same decks took 15 to 70 % longer
on the same machine, so these figures move by that much.

| Run | tt | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| transistor run, ten reference cycles, KLU | 1,652 s | 1,296 s | 1,862 s |
| transistor deck cut to 40 ns, trk held | 383 s | 297 s | 403 s |
| settling run, 36 reference cycles, KLU | 151 s | 138 s | 117 s |
| whole bench, wall clock | 2,201 s | 1,738 s | 2,392 s |

| Pass | Elapsed | CPU (user) | Note |
|---|---|---|---|
| first loop, first pass | 44 min | 142 CPU-minutes | the correction row failed at ss, so `signoff/dco_core.toml` did not run |
| first loop, second pass | 54 min | 186 CPU-minutes | both configurations, SIGNOFF OPEN |
| whole logic | 52.5 min | 210 CPU-minutes | both configurations side by side, the model and logic benches and the fault added, SIGNOFF OPEN |

The pass is over the 150 CPU-minute budget, and the item stands in `signoff/pending`. The transistor
runs cost about 80 CPU-minutes of it, and the TDC and its edge blocks about three quarters of those
(doc/swaps.md). The model bench takes about 8.5 CPU-minutes at tt and ff and 25 at ss_1v14_125c,
where the DCO noise decks and the four 400 µs jitter runs come on top of its tables. The other large
items are the tdc bench (about 8 CPU-minutes a corner), the dco bench (about 4), the deck cut to
40 ns (5 to 7), the loop bench's own code search and trim (about 4), the dividers bench (about 2.5),
the ring bench (about 2.4) and the logic bench with its fault (about 2 in all).

KLU was tried on the transient decks and kept there. On the first 50 ns of the transistor run at tt
it took 349 s against 386 s for the default solver (9 % less), on ten cycles of the settling run
17.5 s against 25.0 s, and on the dividers bench at tt 147 s against 152 s, with equal figures in each
pair. On the ring bench at tt, whose decks hold only the DCO, it gave no gain (144 s of CPU against
137 s), so the dco and ring decks keep the default solver. It is not used on .noise, which it breaks.

## Results

From the `.ci/run` pass of the whole logic (schematic):

| Figure | tt | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| dco_offset_khz | −114.2 | +1194.7 | −988.6 | transistor deck cut to 40 ns |
| preset_trk | 28.87 | 30.36 | 42.37 | |
| fcw_step_lsb | 19 | 30 | 11 | |
| lock_wander_ps | 33 | 19 | 26 | settling |
| final_phase_error_steps | 0.514 | 0.514 | 0.510 | settling |
| settling_cycles | 15 | 13 | 13 | settling |
| transistor_count_errors | 0 | 0 | 0 | transistors |
| transistor_wander_ps | 7.5 | 17.0 | 9.2 | transistors |
| locked_wander_steps | 0.066 | 0.149 | 0.080 | transistors |
| locked_phe_steps | 0.457 | 1.484 | 0.510 | transistors (trace) |
| ref_spur_dbc | −65.7 | −56.4 | −68.7 | transistors |
| power_analog_mw | 3.30 | 2.21 | 4.87 | transistors |
| trk_change_codes | −3.45 | −2.98 | −3.42 | transistors |
| correction_khz_per_code | 135.8 | 183.3 | 83.4 | transistors |
| trk_gain_khz (code table) | 151.7 | 239.9 | 91.2 | dco runs of the bench |
| correction_gain_ratio | 0.895 | 0.764 | 0.914 | transistors |
| model_error_pct | 29.2 | 213.4 | 5.8 | model step against transistors |

At ss_1v14_125c the preset is still about one code low: trk rises from 30 to 32 over the locked
cycles and PHE in the trace reaches 1.48 steps, while the edges hold the delay within 17 ps
(0.15 steps). The model's DCO starts on the target there and does not climb, which is most of its
213 % (doc/failures/loop.md). Every figure is from the schematic. The spur comes from four reference
cycles of a noiseless run, so it shows deterministic coupling only.
