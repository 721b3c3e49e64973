# litetdcpll

litetdcpll is an all-digital PLL for IHP SG13G2 that generates the general clock of a low-power SoC
at 1.2 V ±5 % from −40 to 125 °C. A four-stage pseudo-differential ring DCO is locked to a 50 MHz
reference with a frequency control word (FCW) of 9.0 to 12.0 in steps of 1/256, covering 450 to 600 MHz,
and a post-divider of 1, 2 or 4 gives outputs down to 112.5 MHz. The DCO phase is read by a variable
phase accumulator for whole periods and by a power-gated TDC for the fraction: an edge enabler opens a
short window after each reference edge, and an edge-aligner latch then freezes the delay line so that
sense-amplifier flip-flops sample a still state. SystemVerilog logic at reference rate searches the
PVT bank, acquires on the ACQ bank, trims the TDC, measures the DCO gain and closes a type-II
tracking loop on the TRK bank, with lock detection, a reference watchdog and a register block
(doc/logic.md). The analog blocks are transistor-level xschem schematics with hand-written SPICE
above them, and the loop is simulated in ngspice with the logic in Icarus through d_cosim. A Python
model, edge by edge in time, closes the same logic under cocotb (doc/model.md).

## Block diagram

```
ref_in ─► ref_buf ──ref_b──► edge_enabler ──en──► edge_aligner ──► tdc_line ──tap[29:0]──► saff_bank ──tdc_q[29:0]──┐
            ▲  │                │ sclk, smp             ▲ ckv                                                          │
            │  └── cks, ckr ◄── smp retimed on two falling edges of ckv                                                ▼
dco_core ──p/n──► dco_buf ──ckv──┴──────────────────────┘                                                      adpll_ctrl (SV)
   ▲                  └──ckv_d──► vpa_div8 (fast bits sampled on cks) ──vpa_q[2:0], ckv8──────────────────►  ckr, ckv8
   │                           └► post_div ──► clk_out                                                              │
   └────────────── pvt[4:0], acq[4:0], trk[5:0], dco_en; tdc trims cs, va; post_sel ◄──────────────────────────────┘
```

## Results

Every figure below was made by `signoff run signoff/adpll.toml` in `.ci/run` on a fresh clone of
revision 9beb598 (35.3 minutes and 231.1 CPU-minutes on this machine, within the 60 minutes and 240
CPU-minutes that CI may take; doc/loop_bench.md). The CI's own machine took 1.10 times this
machine's CPU time on the same benches before, and at that ratio this pass would take about 254
CPU-minutes there, over the budget; it has not been run there. The next pass on this machine, of
revision 534d280 (docs, comments, plots and pending reasons changed), repeated every figure in 39.9
minutes and 264.4 CPU-minutes, over the budget, with every run 10 to 15 % slower; the CPU budget is
not met with a margin and stands in `signoff/pending`. Both passes ended in SIGNOFF OPEN for
adpll and for dco_core, with every failed item on the pending list. Rows marked "model" come from
the loop model closed around the logic, with its tables measured on the schematic at the corner;
every other figure comes from a schematic simulation. None comes from an extraction yet. Limits
marked "plan" are design aims, not rows of the specification.

| Figure | tt | ss_1v14_125c | ff_1v26_m40c | Limit | Run |
|---|---|---|---|---|---|
| DCO lowest frequency | 288.5 MHz | 184.6 MHz | 441.6 MHz | ≤ 450 MHz | dco bench |
| DCO highest frequency | 1133.9 MHz | 790.0 MHz | 1575.9 MHz | ≥ 600 MHz (plan: ≥ 760 at ss) | dco bench |
| PVT band overlap | 31.6 % | 30.8 % | 30.9 % | ≥ 10 % (plan: 40 %) | dco bench |
| Largest ACQ step in the band nearest 600 MHz, codes stepped while running | 1.340 MHz | 2.278 MHz | 0.865 MHz | plan: ≤ 1.25 MHz at tt | acq bench |
| Least ACQ step, the same sweeps | 0.940 MHz | 1.414 MHz | 0.663 MHz | > 0 (own row) | acq bench |
| Largest TRK step over the 63 steps, codes stepped up and down while running | 202.4 kHz | 314.9 kHz | 124.5 kHz | plan: ≤ 200 kHz at tt | dco bench |
| Mean TRK step, the same sweeps | 159.3 kHz | 258.6 kHz | 99.7 kHz |  | dco bench |
| Largest departure of a TRK step from the mean | 0.272 LSB | 0.220 LSB | 0.249 LSB | ≤ 0.5 LSB (own row) | dco bench |
| A TRK code reached while running against a settled fresh start, worst of trk 0, 31, 32, 63 | 0.209 steps | 0.196 steps | 0.138 steps | ≤ 0.25 TRK step (own row) | dco bench |
| An ACQ code reached while running against a settled fresh start, worst of acq 0, 15, 16, 31 | 0.125 steps | 0.122 steps | 0.062 steps | ≤ 0.25 TRK step (own row) | acq bench |
| PVT across its top carry and back, against the settled code | 0.050 steps | 0.022 steps | 0.199 steps |  | dco bench |
| DCO core and buffer power near 600 MHz (trk 32 reached while running) | 2.82 mW | 1.78 mW | 4.30 mW | plan: 3.8 mW at tt | dco bench |
| TDC step after trim | 118.4 ps | 120.7 ps | 117.2 ps | 100 to 125 ps | tdc bench |
| TDC span beyond a 450 MHz period | 9.74 steps | 9.67 steps | 10.03 steps | ≥ 4 steps | tdc bench |
| TDC window beyond 30 steps in place, least over trim codes | 1.13 steps | 1.11 steps | 1.20 steps | ≥ 1 step (own row) | tdc bench |
| sclk after the last leg is off | 180 ps | 323 ps | 102 ps | ≥ 50 ps (own row) | tdc bench |
| TDC current, gated over running, 600 MHz | 0.319 | – | – | ≤ 0.333 at tt (plan 0.28) | tdc bench, ungated deck at tt only |
| Wrong divider output periods | 0 | 0 | 0 | 0 | dividers bench |
| dco_core alone: lowest frequency | 288.6 MHz | 184.6 MHz | 442.2 MHz | ≤ 450 MHz after extraction | ring bench (`signoff/dco_core.toml`) |
| dco_core alone: highest frequency | 1124.1 MHz | 785.1 MHz | 1561.9 MHz | ≥ 600 MHz after extraction | ring bench |
| dco_core alone: band overlap | 31.6 % | 30.8 % | 30.9 % | ≥ 10 % after extraction | ring bench |
| Offset of the DCO in the loop from the code search's table | −96.2 kHz | −150.6 kHz | +7.6 kHz |  | loop bench, transistor deck with trk held, read from 50 ns |
| The same in TRK steps | −0.60 | −0.59 | +0.08 | within ±2 steps (own row) | loop bench |
| Phase step as the DCO first sees it | 2.01 steps | 2.01 steps | 1.99 steps | 2 to 4 steps | loop bench, settling run |
| Cycles from the phase step to within a quarter step of the settled phase | 26 | 11 | 15 |  | loop bench, settling run (edges) |
| Margin of the cycles allowed over that (28 at tt, 12 at ss, 16 at ff) | +2 | +1 | +1 | ≥ 0 (own row) | loop bench, settling run |
| Lock wander over the ten settled cycles | 41.7 ps | 22.9 ps | 25.6 ps | ≤ 250 ps | loop bench, settling run |
| The same in TDC steps | 0.366 | 0.200 | 0.222 | ≤ 1 step (own row) | loop bench, settling run |
| Loop's phase error over the settled cycles (PHE × T_V) | 0.514 steps | 0.514 steps | 0.510 steps | ≤ 1 step (own row) | loop bench, settling run |
| Shift of the settled phase from the phase before the step | 0.34 steps | 1.03 steps | 0.56 steps |  | loop bench, settling run |
| trk over the settled cycles less the preset | +0.42 codes | −0.32 codes | −0.49 codes |  | loop bench, settling run |
| Reference spur over the settled cycles | −67.4 dBc | −70.7 dBc | −68.4 dBc | ≤ −35 dBc | loop bench, settling run |
| Power of the analog blocks | 3.41 mW | 2.29 mW | 4.97 mW | whole IP ≤ 22 mW at tt | loop bench, settling run |
| Count errors of the VPA, both runs | 0 | 0 | 0 | 0 (own row) | loop bench |
| FCW step of the step run, in 1/256 | 16 | 17 | 6 | within 80 % of half the TRK range and above trk 8, at most 32 | loop bench |
| trk change after the FCW step | −20.90 codes | −14.05 codes | −13.70 codes |  | loop bench, step run |
| DCO frequency change per trk code, over the code table's TRK gain | 0.995 | 0.982 | 0.986 | 0.5 to 2 (own row) | loop bench, step run |
| Model against transistors, loop's phase error after the FCW step over the whole response, share of the transistors' peak | 2.2 % | 0.7 % | 2.7 % | ≤ 20 % | loop bench, model against the step run, one start phase each |
| Cycle of the peak of that phase error, transistors and model | 16, 16 | 21, 21 | 17, 16 |  | loop bench, step run and model |
| Lock time from reset release, worst of 25 FCW codes | 4.13 µs | 4.93 µs | 4.59 µs | ≤ 5 µs | model bench (model) |
| Tracking bandwidth, −3 dB | 1.328 MHz | 1.334 MHz | 1.343 MHz | 0.5 to 2 MHz | model bench (model) |
| Tracking peaking | 0.41 dB | 0.62 dB | 0.46 dB | ≤ 1.5 dB | model bench (model) |
| Jitter, 10 kHz to 25 MHz, FCW 12 | – | 10.51 ps | – | ≤ 15 ps at ss | model bench (model, estimated from .noise and impulse sensitivity; doc/plots/phase_noise_ss.png) |
| of which loop quantisation (run with the noise off) | – | 10.18 ps | – |  | model bench (model) |
| of which DCO, white and flicker together | – | 6.07 ps | – |  | model bench (model, estimated) |
| DCO L(1 MHz) at 600 MHz | – | −100.8 dBc/Hz | – | plan: ≤ −100 dBc/Hz at ss | model bench (schematic, estimated from .noise and impulse sensitivity) |
| Logic bench, failed cases | 0, and 1 listed miss | | | 0 | logic bench (model, committed corner tables), no corners |
| Logic outputs unknown after reset | 0 | | | 0 | logic bench, Icarus reset test |

The loop bench makes two runs with every block as transistors, side by side (doc/loop_bench.md). The
settling run is released in lock from preset codes, the reference moves two TDC steps late at its
fourth edge, and after 28 cycles to settle at tt, 12 at ss and 16 at ff it holds ten settled cycles
for the lock rows, the spur and the power. The step run is released in lock and steps the FCW down
after four locked cycles, by 1/8 or by the largest step within 80 % of half the TRK range above trk
8, beyond which the logic restarts at PVT, and runs on 22, 24 and 23 cycles after the write, past the
peak of the loop's phase error; it gives the correction, and the same step in the model, started at
the delay from ref_b to ckv that the transistors held over their locked cycles, gives model_match on
the loop's phase error over the whole response, normalised by the transistors' peak. Both runs start
from a code that a stepped run of the DCO alone measures on a ring settled for 200 ns, with the trk
preset that a cut of the same deck with trk held measures in place (70 ns, read from 50 ns); the
table_offset row compares that in-place frequency with the code search's table. The dco bench steps
trk 0 to 63 and back, and the acq bench acq 0 to 31 and back, each code held one reference cycle,
and both compare the codes reached while running with fresh starts settled for 200 ns at both ends
and both sides of the top carry (doc/failures/dco.md). The model bench measures the corner's DCO and
TDC tables on the schematic, runs cold starts and a reference phase modulation in the model, and at
the slow corner adds the DCO noise from impulse sensitivity and .noise and a 400 µs jitter run
(doc/model.md). The ring bench of `signoff/dco_core.toml` measures dco_core alone with its taps
loaded by dco_buf, and its rows stay pending until the block is drawn. Rows that need the flow or the
layout are not measured yet and stand in `signoff/pending`, as do the unbuilt parts of the design.
Outside CI, `make crossings` ran the dco, tdc and dividers benches at ss, 1.14 V, −40 °C; ff, 1.14 V,
125 °C; and tt with worst and with best passives, before the DCO's bank units were re-placed, and
every row was met there (doc/crossings.md, schematic); it was not run again after.

The logic bench (no corners) closes the logic around the model on committed corner tables
(tests/cases) in 61 cocotb cases, among them cold starts at every corner, FCW steps up to the largest
accepted step at every corner and at 0.75 and 1.25 of the TRK gain, REGT from cold starts at ff and
FCW 9 with both gains at 0.75 and 1.25, a stopping reference with drifts of −8 to +8 % at four
alignments, calibration that cannot succeed, drift within and across a PVT band, refused register
writes, 64 seeded random register sequences checked against a reference model, and the review's
cases. In CI it reported 0 failed cases, 1 listed miss (regt_ff_fcw_9_gains_low: GAIN's fits
resolve the slope to about 10 % at 35 kHz a code, and regT came out 11.8 % low;
tests/logic/listed_misses.txt) and 0 outputs unknown after reset. The listed case
ref_lost_clear_through_calibration, which missed on the tables of the re-placed DCO, passed on the
tables made after the PVT plates were pulled down. The planted settling-monitor fault is caught by
the logic bench, as the ACQ fault (the bank's largest unit at the size of the next) is by the
acq_step_least row of the acq bench, which sweeps the ACQ bank alone. No circuit fault that fails a
row of the model has been found: seven slips of the DCO and TDC were simulated at ss_1v14_125c, and
none carried the jitter past 15 ps with the loop still locking (doc/failures/faults.md), so that
fault stands in `signoff/pending`.
Three of the register sequences, which write a gain or a trim by hand outside what calibration would
set, are listed misses of their lock check. The reference-stop figures of the logic (lock falling
0.15 to 0.19 µs after the last edge and rising 0.66 to 3.33 µs after the first edge back) are from
the pass of revision 432ed09, on the tables before the DCO's banks were re-placed.

Outside CI, `make fcw-sweep` started the model cold at each of the 769 FCW codes at each corner
(doc/fcw_sweep.md, revision 1d82347, on the tables and the tracking filter before this pass; not
run again): no code failed at tt (worst lock 4.29 µs); at ss_1v14_125c two
codes ended in cal_fail (worst lock 4.97 µs) and at ff_1v26_m40c one locked at 5.07 µs, over the
5 µs limit (doc/failures/rtl.md). `make synth` gave 19,495 cells, 1,173 flip-flops and 0.2221 mm² of
cells for adpll_ctrl before placement, with a worst ckr setup slack of −1.75 ns at the slow corner
and +0.57 ns at the fast; ref_b, ckv8 and every hold check are met (flow/synth_results.md). The
0.15 mm² and the slow-corner ckr slack that the plan asks for are not met after four attempts;
`make synth` was not run again after the tracking filter took its sigma-delta. The jitter at ss had
depended on where 600 MHz falls between two trk codes (10.7 to 19.0 ps, 16.66 ps on the re-placed
DCO's tables); with the fraction below a code carried to the next cycle it was 10.99 ps in the pass
of revision b7b123a, and it is 10.51 ps in this pass, with every off plate of the banks held
(doc/failures/rtl.md).

## Tools

The project needs these tools on the path, as installed on the build machine:

| Tool | Use |
|---|---|
| `signoff` | sign-off of every row of the specification; only a last line of `SIGNOFF PASS` from `signoff run` on each configuration in `signoff/` is signed off |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| OpenVAF | compiles the tdc bench's time-step window device (benches/models/step_window.va) |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the logic in co-simulation and its unit tests |
| Verilator, Yosys with read_slang | lint and synthesis check of the logic |
| OpenROAD and OpenSTA | `make synth`: fanout repair and timing of the synthesised logic |
| IHP SG13G2 PDK under `$PDK_ROOT` | devices, models and standard cells |
| Python 3 with numpy, pytest and cocotb 1.9.2 | benches, measurements, the model and tests (installed by `make`) |

## Use

```
make loop     # netlists the cells and runs the loop bench at the typical corner (see below)
make test     # netlists the cells and runs the tests
make lint     # Verilator lint and a Yosys elaboration with no latch
make cases    # remakes the model's corner tables in tests/cases from the dco and tdc benches
make plots LABEL='CI pass of revision 1a2b3c4'  # redraws doc/plots from one signoff run (PLOT_RUN=build/signoff/adpll/spec)
make crossings  # each block's shortest bench at the crossings of the ranges, into doc/crossings.md
make fcw-sweep  # a cold start of the model at every FCW code and corner, into doc/fcw_sweep.md (about 12 CPU-minutes a corner)
make synth      # Yosys on the kit's cells and OpenSTA at the slow and fast corners, into flow/synth_results.md
```

`make loop` runs for about 30 minutes with nothing on the screen and then ends in make's Error 1:
`signoff sim` counts the whole-IP power row as missed, because its figure (power_mw) needs the logic's
power from the OpenROAD flow, which is not built yet. The figures printed above that line are the
run's, and the analog part of the power is printed as power_analog_mw. `make loop` and `make test` install the Python packages they need. `make signoff` runs `signoff run` on
`signoff/dco_core.toml` (dco_core alone, kind analog) and `signoff/adpll.toml` (the whole IP) at
every corner, and `signoff/pending` lists every row and part that is not met or not built yet, with
its reason. `.ci/run` prints its own elapsed and CPU time.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics |
| spice/ | hand-written levels above the leaves (dco, tdc, analog top, logic interface) |
| rtl/ | SystemVerilog logic (top adpll_ctrl) and the d_cosim wrapper |
| flow/ | synthesis and timing scripts of the logic, its constraints and the committed results |
| model/ | Python loop model and its corner-table generator |
| benches/ | bench scripts and measurement code; models/ holds the behavioural stand-ins, dev/ development decks |
| tests/ | pytest for the measurement code, the model and the logic; logic/ holds the cocotb cases, cases/ the corner tables |
| signoff/ | adpll.toml, dco_core.toml, the locked limits and the pending list |
| doc/ | design review, loop bench and swap notes, design failure notes, plots |
