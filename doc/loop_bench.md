# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/adpll.toml`) measures the blocks it needs
at its corner and then runs the loop with the logic in d_cosim. Benches share no results, so each run
of the bench finds its own presets:

| Preset | Source |
|---|---|
| pvt, acq, trk table | `dco_codes.find_codes` at 600 MHz on dco_core and dco_buf (about 9 DCO runs) |
| trk for a frequency | linear interpolation in the measured trk table (trk 0, 16, 32, 48, 63) |
| regT | f_ref over the TRK gain fitted at trk 16, 32 and 48 |
| cs, va, TDC step, window | `tdc.trim_search`: the trim deck, then one gated cycle of the TDC |
| T_V | 1/(f · step) |

The logic is the product RTL behind `rtl/adpll_cosim.sv`, which loads these presets at reset release
and writes one trace line a reference cycle.

## Runs

A transistor loop that runs from the FCW step until settled is the run the specification asks for
first. Its cost was measured before the bench was built: all nine leaves, logic_io and the logic took
2,220 s of CPU for 12.5 reference cycles (15,245 time points, about 146 ms each, schematic, tt), with the TDC cells of an earlier revision of nearly the same device count. About
1,800 PSP devices are evaluated at every Newton iteration whether they switch or not. The settling run
needs 330 reference cycles, so on transistors it would take about 16 hours a corner, against the
30 minutes that allow one run. The bench therefore makes the two runs that stand in its place.

| Run | Blocks | Content | Figures |
|---|---|---|---|
| settling | event stand-ins (benches/models/) for dco_core and dco_buf, vpa_div8, the TDC and its edge blocks, and ref_buf, fitted to the corner's runs; logic_io and the logic | FCW 12 − 1/16 locked, step to 12 at ckr 6, 330 reference cycles | lock_wander_ps, final_phase_error_steps, settling_cycles |
| transistors | all nine leaves (spice/adpll_analog.sp), logic_io and the logic; each supply through 1 nH and 0.5 Ω with 100 pF of MIM | FCW 12 locked at reset release, step to 12 + 1/8 at ckr 8, 13 reference cycles | transistor_count_errors, transistor_wander_ps, ref_spur_dbc, power_analog_mw, correction_codes |

The settling run was first meant to keep the TDC, its edge blocks and ref_buf as transistors. Scaled
from the measured cost per device, that run would take about 90 minutes a corner, so those blocks are
stand-ins there too (doc/failures/loop.md). The transistor run then carries every block, and the swap
runs of doc/swaps.md show that swapping each stand-in for its leaf changes little that the logic sees.

The transistor run counts every reference cycle (the VPA count advance against the DCO edges between
cks edges), takes wander, spur and analog power over the locked cycles read at ckr 3 to 8, and the
correction as the mean trk of the last three cycles less that of the locked cycles.

## CPU time

Measured in the loop bench of `.ci/run` on a fresh clone of this revision, with the benches of all
three corners running side by side on eight cores (elapsed time that ngspice reports):

| Part | tt | ss_1v14_125c |
|---|---|---|
| transistor run, 13 reference cycles | 2,013 s | 1,583 s |
| settling run, 330 reference cycles | 630 s | 553 s |
| whole bench, wall clock | 2,203 s | 1,778 s |

The transistor run is the critical path of CI. Its cost grows with the device count: the swap runs
took 391 s with only the DCO as transistors and 582 s with the DCO, vpa_div8 and ref_buf, so the TDC
and its edge blocks cost about three quarters of the run.

## Results at tt

From the same run of `.ci/run`:

| Figure | Value | Run |
|---|---|---|
| lock_wander_ps | 19 ps | settling |
| final_phase_error_steps | 0.998 steps | settling |
| settling_cycles | 297 cycles after the FCW step | settling |
| transistor_count_errors | 0 | transistors |
| transistor_wander_ps | 31.9 ps | transistors |
| ref_spur_dbc | −64.4 dBc | transistors |
| power_analog_mw | 3.56 mW | transistors |
| correction_codes | 9.2 codes | transistors |

Every figure is from the schematic. The spur comes from five reference cycles of a noiseless run, so
it shows deterministic coupling only. The transistor DCO runs about 0.4 MHz below the stand-in's
table, from the drop across the package resistance (1.16 MHz per mV of vdd_dco) and the kit cells on
its code pins (doc/swaps.md). The transistor run's trk therefore climbs about three codes in its
locked cycles (doc/swaps.md, where the step was +1/32), and correction_codes holds part of that climb
as well as the response to the step of +1/8.
