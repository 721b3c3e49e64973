# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/adpll.toml`) measures the blocks it needs
at its corner and then runs the loop with the logic in d_cosim. Benches share no results, so each run
of the bench finds its own presets:

| Preset | Source |
|---|---|
| pvt, acq, trk table | `dco_codes.find_codes` at 600 MHz on dco_core and dco_buf (about 9 DCO runs) |
| trk for a frequency | linear interpolation in the measured trk table (trk 0, 16, 32, 48, 63) |
| offset of the DCO in place | an 80 ns run of the DCO in the loop's surroundings, at the table's trk for 600 MHz |
| regT | f_ref over the TRK gain fitted at trk 16, 32 and 48 |
| cs, va, TDC step, window | `tdc.trim_search`: the trim deck, then one gated cycle of the TDC |
| T_V | 1/(f · step) |

The logic is the product RTL behind `rtl/adpll_cosim.sv`, which loads these presets at reset release
and writes one trace line a reference cycle.

## Runs

A transistor loop that runs until settled is the run the specification asks for first. All nine
leaves, logic_io and the logic cost about 150 ms a time point (about 1,800 PSP devices, every one
evaluated at every Newton iteration), so a run of a few hundred reference cycles would take many hours
a corner. The bench therefore makes the two runs that stand in its place.

| Run | Blocks | Content | Figures |
|---|---|---|---|
| settling | event stand-ins (benches/models/) for dco_core and dco_buf, vpa_div8, the TDC and its edge blocks, and ref_buf, fitted to the corner's runs; logic_io and the logic | FCW 12 locked from the presets, the reference phase stepped late by four TDC steps at cycle 6, 60 reference cycles | lock_wander_ps, final_phase_error_steps, settling_cycles |
| transistors | all nine leaves (spice/adpll_analog.sp), logic_io and the logic; each supply through 1 nH and 0.5 Ω with 100 pF of MIM | FCW 12 locked at reset release, FCW 12 − 1/16 from ckr 5, ten reference cycles | transistor_count_errors, transistor_wander_ps, locked_wander_steps, ref_spur_dbc, power_analog_mw, correction_gain_ratio |

The settling run replaces the TDC, its edge blocks and ref_buf as well as the oscillator and
dividers, which the specification does not allow, and its ref_buf and vpa_div8 stand-ins keep fixed
delays. Both stand in `signoff/pending`.

The transistor run starts in lock. Its trk preset is the code table's trk for 600 MHz less the offset
of the DCO in place, measured by the short run that holds the package network of every supply, kit
buffers on the code pins, the cells that load ckv and ckv_d (edge_aligner, ref_buf, vpa_div8 and
post_div into 200 fF) and the wires of the analog top, with the TDC line and flip-flops left out. That
run takes the time step of the table's runs (57.5 steps a 600 MHz period), because a ring in trap at
50 steps a period runs about 0.15 % slow and a different step would read as an offset of its own
(doc/failures/loop.md).

The locked cycles are the reference edges read at ckr 2 to 6, four cycles. Over them the bench takes
the wander (peak-to-peak delay from reference edge to DCO edge, also in TDC steps), the spur and the
analog power. The FCW steps down to 12 − 1/16 at ckr 5, so trk first moves at ckr 6. The correction is
judged on the DCO itself: its frequency from the ring taps over the last two reference cycles, less
that over the locked cycles, divided by the change of the time-weighted trk code over the same spans,
and over the TRK gain of the corner's code table. A TRK bank that is cut gives a ratio near zero and
a reversed one a negative ratio, while a reference ramp alone still moves trk. The count is checked
on every cycle (the VPA count advance against the DCO edges between cks edges).

## CPU time

Measured at tt on this revision's schematic, with other benches running beside it:

| Run | Elapsed |
|---|---|
| transistor run, ten reference cycles, KLU | 1,544 s |
| DCO in place, 80 ns | 74 s |
| settling run, 60 reference cycles, KLU | about 110 s (125 s for 70 cycles in a development run) |
| settling run as before, 330 cycles after an FCW step, KLU | 656 s |

The transistor run is the critical path of CI, and the TDC and its edge blocks cost about three
quarters of it (doc/swaps.md).

KLU was tried on the transient decks and kept there. On the first 50 ns of the transistor run at tt
it took 349 s against 386 s for the default solver (9 % less), on ten cycles of the settling run
17.5 s against 25.0 s, and on the dividers bench at tt 147 s against 152 s, with equal figures in each
pair. On the ring bench at tt, whose decks hold only the DCO, it gave no gain (144 s of CPU against
137 s), so the dco and ring decks keep the default solver. It is not used on .noise, which it breaks.

## Results at tt

From `signoff sim signoff/adpll.toml loop --corner tt` on the schematic, before the settling run
moved to the reference phase step (its figures below are from the earlier settling run after an FCW
step):

| Figure | Value | Run |
|---|---|---|
| dco_offset_khz | −701 kHz | DCO in place (at 50 steps a period, before the step was matched) |
| preset_trk | 37.24 | |
| transistor_count_errors | 0 | transistors |
| locked_cycles | 4 | transistors |
| transistor_wander_ps | 35.2 ps | transistors |
| locked_wander_steps | 0.31 | transistors |
| locked_phe_steps | 0.51 | transistors (trace) |
| ref_spur_dbc | −70.8 dBc | transistors |
| power_analog_mw | 3.56 mW | transistors |
| trk_change_codes | −4.43 | transistors |
| correction_khz_per_code | 161.6 kHz | transistors, against 169.6 kHz in the code table |
| correction_gain_ratio | 0.953 | transistors |

Every figure is from the schematic. The spur comes from four reference cycles of a noiseless run, so
it shows deterministic coupling only.
