# Loop model

The loop model (`model/`) is a Python time-domain model of the analog side of litetdcpll. It steps
from one edge to the next and drives the SystemVerilog logic, `rtl/adpll_ctrl.sv`, under cocotb
and Icarus. It takes its DCO and TDC figures from corner tables that are made from the dco and tdc
bench runs, and it keeps the true DCO edges, against which the logic bench judges the loop.

## DCO

The DCO is a phase φ in cycles, with a rising edge of ckv at every whole φ and a falling edge at every
half. Between two changes of its codes φ advances linearly,

φ(t) = φ₀ + (t − t₀) / T,  T = T_table(pvt, acq, trk) / (s · (1 + d(t))),

where s is the frequency scale and d(t) the drift of a case. With white period jitter of rms σ, cycle
k lasts T + δ_k with δ_k drawn from a seeded normal distribution, so every edge is late by the sum of
the δ before it. Jitter is off unless a case sets σ.

A new pvt, acq or trk code acts from 0.5 ns after the ckr edge that moved it, and dco_en from 0.5 ns
after the ref_b edge. The ring stops low when dco_en falls, cutting a high half short, and holds its
phase. When dco_en rises it stays low for half a period and then runs, so its first rising edge comes
one period after dco_en. Drift and any scale that a case changes act at the next tick of the model,
every 10 ns.

The table period follows the capacitance switched by the banks. Each PVT band is pinned at its two
measured ends, T_bot(pvt) at acq and trk 0 and T_top(pvt) at acq 31 and trk 63, and within the band

T_table = T_bot − (T_bot − T_top) · (a(acq) + b(trk)),

where a and b are each bank's share of the band's span in period. The shares come from the ACQ and
TRK sweeps of the one band in which the dco bench measures them, at every one of the 32 ACQ and 64
TRK codes, scaled so that a(31) + b(63) = 1, and the same shares serve every band. Every
bank code raises the frequency. The ACQ and TRK gain scales of a case multiply a(acq) − a(16) and
b(trk) − b(32), so the band's centre stays where it was measured.

## TDC, retiming and VPA

| Signal | Model |
|---|---|
| ref_b | rises every 20 ns and falls 10 ns later; a stop removes the edges due from its start until its return, so a returning reference keeps its grid; a phase modulation delays each edge by m(t) |
| TDC window | opens at each rising edge t_ref of ref_b and freezes at t_s = t_ref + W(cs, va) |
| tdc_q | tap k holds ckv at t_s − (k + 1)·τ(cs, va), and tdc_q[k] is its level inverted on even taps (k = 0 to 29); driven from t_s + 0.3 ns until the next word |
| smp | t_ref + smp_delay + W(cs, va) − W(trim code of the tdc bench) |
| cks | first falling edge of ckv after smp; vpa_q takes the fast count there |
| ckr | rises at the next falling edge of ckv after cks and falls at the second falling edge after the falling edge of ref_b |
| fast count | rising edges of ckv since div_rst fell, modulo 8; div_rst = 1 holds it at 0 |
| ckv8 | the count's MSB: rises from 3 to 4 and falls from 7 to 0 |

The TDC step scale of a case multiplies τ and W alike, because the window replica follows the line.
smp follows the freeze, so at the bench's own trim code it rises at smp_delay exactly. There is no
window, smp or ckr while the reference is stopped, and no ckr or ckv8 while the DCO is stopped. The
model reads cs and va at each rising edge of ref_b, and does not model gate or post_sel.

The fast count and ckv8 are computed from φ, so the model takes one simulator event for each edge of
ckv8 and none for an edge of ckv. A 400 µs run with jitter at FCW 12 and ss_1v14_125c took 48 s of
CPU with the logic.

## Lock time

The phase error at reference edge n is

e_n = (φ(t_n) − n · FCW − c) / (FCW · f_ref),

with c the mean of φ(t_n) − n · FCW over the last 32 edges of the run. The lock time is the time from
reset release to the first reference edge after which |e_n| stays below one TDC step at the trim code
in use. It is undefined when the last edges are not within one step.

## Tables

`model/make_cases.py` writes `tests/cases/corner_tt.json`, `corner_ss.json` and `corner_ff.json`
from the model bench's `dco_points.csv` (its own calibration, band-end, ACQ and TRK runs), the tdc
bench's `tdc_codes.csv` and the figures the tdc bench prints, at tt, ss_1v14_125c and ff_1v26_m40c.
`make cases` runs both benches at every corner and the generator after them. The dco bench takes its
TRK steps from codes stepped while the ring runs and leaves the fresh-start ACQ and TRK runs to the
model bench. The model bench builds the same structure in its own folder through
`make_cases.corner_table`, which the generator uses too.

| Key | Content |
|---|---|
| generated | the generator and the corner of the bench runs |
| dco.band_mhz | bottom and top of each of the 32 bands, from the ring taps |
| dco.sweep_pvt | band of the ACQ and TRK sweeps |
| dco.acq_share, dco.trk_share | a(acq) for 32 codes and b(trk) for 64 |
| dco.fit_error_khz, fit_error_ppm, fit_error_point | worst difference of the table from the band ends and sweeps |
| tdc.codes | step_ps and window_ns of the 16 trim codes |
| tdc.trim_cs, trim_va, smp_delay_ns | the tdc bench's trim code and its delay from ref_b to smp |

The worst error of the DCO fit lies at acq 31 of the ACQ sweep at every corner. Nearly all of it is
an offset common to the swept band, between the dco bench's band-end runs (two periods after one
skipped) and its sweeps (five periods after two).

| Corner | Swept band | Fit error | TDC trim code of the bench | Step there | smp_delay |
|---|---|---|---|---|---|
| tt | 21 | 239 kHz (386 ppm) | cs 2, va 2 | 114.0 ps | 4.751 ns |
| ss_1v14_125c | 28 | 1004 kHz (1588 ppm) | cs 2, va 0 | 114.0 ps | 5.275 ns |
| ff_1v26_m40c | 10 | 81 kHz (134 ppm) | cs 0, va 3 | 114.9 ps | 4.474 ns |

## Interfaces

| Option | Use |
|---|---|
| corner | tt, ss or ff table |
| frequency_scale | multiplies every DCO frequency, for a DCO that cannot reach the target |
| acq_gain, trk_gain | scale the ACQ and TRK steps (0.75 and 1.25 in the review cases) |
| drift | d(t), relative frequency change against time |
| jitter, seed | rms period jitter in s, seed of its generator |
| noise | a `PeriodNoise` of white and flicker period noise, added to any jitter |
| step_scale | multiplies the TDC step and window of every trim code |
| Reference(stop, resume, modulation) | a reference that stops and returns, and m(t) for phase modulation |

The model gives the true rising edges of ckv (`Dco.rising_edges`), the phase and mean frequency over
any past span, the phase at every reference edge, the vpa_q value at every cks, every code change and
every change of the lock output.

## DCO noise

The DCO's own noise is a deviation of every period, so cycle k lasts T + δ_k with

δ_k = σ_w · w_k + T · y_k,

where w_k is unit normal and y is the fractional frequency with the one-sided spectrum S_y(f) = h / f.
`PeriodNoise` (`model/noise.py`) builds y from 14 seeded first-order low-pass sources with corners two
a decade from 100 Hz to 316 MHz, each of variance h · ln √10, which holds S_y within 0.3 dB of h / f
from 10 kHz to 25 MHz. The Dco takes it as `noise` and adds it to any white `jitter`. Both are off by
default, so the logic bench runs a clean DCO.

σ_w and h come from `benches/noise.py`, whose functions run inside another bench at that bench's
corner. `measure(folder)` returns the figures, `report(result)` prints them as `dco_noise.NAME =
value`, and `parameters(result)` gives the `PeriodNoise` arguments. Every figure is an estimate from
simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its
devices are silent in transient, and each printout says so. The steps are:

1. Codes. `dco_codes.find_codes(600)` gives the codes nearest 600 MHz.
2. Impulse sensitivity. 24 triangular charge kicks of 5 fC and 10 ps go into one ring node in one
   transient of 83 periods, 3 periods apart, at phases (7k mod 24 + 0.5) / 24, so that any first few
   are spread over the period. A kick-free run of the same length is the reference. The delay that
   a kick causes is the change of the shift between the two runs, read on both zero crossings of the
   tap p − n from 1.5 periods after the kick up to the next kick. The tap is read instead of ckv
   because its slow edges interpolate to about 0.01 ps, where ckv carries 0.1 ps of step noise. The
   phase of a kick is counted from the last rising crossing of p through vdd/2 in its own run. A run
   at 2.5 fC on p over the first 8 kicks checks linearity.
3. Device noise. At 32 phases of the last period of the reference run, all eight ring nodes are held
   at their voltages by sources, and .noise from 1 kHz to 10 GHz gives the current noise of every
   dco_core device into each held node. Each spectrum is split into a white level W, taken at the
   oscillation frequency, and the flicker K of W + K / f, the median of f · (S − W) from 1 kHz to
   100 kHz.
4. Combination, in the form of Hajimiri and Lee. With g(x) the edge delay per charge of a node at
   phase x, the edge diffusion is D = Σ ⟨g² W⟩ / 2, σ_w = √(D · T), h = Σ ⟨g √K⟩², and
   L(Δf) = D · f₀² / Δf² + h · f₀² / (2 Δf³). The head, foot, enable and hold devices reach every
   node through vdd_r and vss_r with one sign, so their parts at the eight nodes add coherently. The
   parts of every other device add in power, because all but a few per cent of its current enters
   the node it drives.

The sensitivity is measured on p0, p1, p2 and p, one node of each stage, because the first stage
carries the enable devices, p carries the tap and the bank units are spread over the stages
unevenly. Each n node is taken as its p twin half a period later. A check at tt measured n and n1
directly: the rms sensitivity was 9 % and 4 % below the twin's and the DC value 11 % and 32 % below,
so the twins overstate the flicker slightly. The buffer's own noise adds to the ckv edges without
accumulating and is left out.

Positive charge advances an edge while its node rises and delays it while it falls. A ring node
rises more slowly than it falls, so the rising lobe is larger and the DC value of the sensitivity
is about a third of its rms. This is why flicker sets L(1 MHz) and 1/f³ reaches up to several MHz.

| Figure at 600 MHz | tt | ss_1v14_125c |
|---|---|---|
| Codes pvt, acq, trk | 21, 16, 28 | 28, 14, 35 |
| Frequency of the kick-free run | 600.68 MHz | 601.65 MHz |
| Sensitivity rms, DC of p0 (ps/fC) | 0.297, −0.107 | 0.416, −0.144 |
| Sensitivity rms, DC of p1 | 0.247, −0.076 | 0.335, −0.099 |
| Sensitivity rms, DC of p2 | 0.247, −0.058 | 0.348, −0.080 |
| Sensitivity rms, DC of p | 0.238, −0.068 | 0.315, −0.098 |
| Linearity, 2.5 fC against 5 fC | 1.2 % | 1.5 % |
| White period jitter σ_w | 206 fs | 275 fs |
| Flicker h | 2.83 × 10⁻¹⁰ | 3.32 × 10⁻¹⁰ |
| L(1 MHz) | −102.2 dBc/Hz | −101.2 dBc/Hz |
| 1/f³ corner of L | 5.6 MHz | 3.7 MHz |
| Flicker corner of the device noise: main, cross-coupled, starving and enable | 9.0, 4.3, 2.2 MHz | 6.2, 2.9, 1.7 MHz |
| White share: main, cross-coupled, starving and enable, bank switches | 69, 13, 13, 5 % | 70, 12, 15, 4 % |
| Flicker share: main, cross-coupled, starving and enable, bank switches | 90, 2, 8, 0 % | 89, 2, 9, 0 % |

The measurement took 523 s of CPU at tt and 620 s at ss_1v14_125c, on three ngspice processes. A
group's device corner is its summed flicker K over its summed white level, and it was taken from a
second run of the .noise step on the same bias points.

## Jitter

`model/jitter.py` reads the true rising edges of ckv from a locked run. `phase_error(edges, T)` is
the delay of edge n against t₀ + n · T with its mean removed, where T = 1 / (FCW · f_ref), and it
refuses an interval more than a quarter period off T. `spectrum` is a Hann periodogram of it, and
`jitter(edges, T)` integrates the bins from 10 kHz to 25 MHz. `coherent_rms(output, source)` is the
part of the phase error that follows a source linearly, |S_os|² / S_ss from Welch averages over
16 segments of 47 µs, less its bias S_oo / K for K averaged segments. Its band starts at the first
Welch bin, 21 kHz.

`model/jitter_case.py` holds `jitter_case(dut, table, white, flicker, period, seed)`, an async
function that runs the logic around the model four times. Each run resets the logic, waits for the
lock output (at most 10 µs), lets 20 µs pass and takes 400 µs of edges. The first run has the DCO
noise off, so its jitter is the loop's own quantisation of the TDC and TRK steps. It is
deterministic and is never counted as random jitter. The other runs have white noise only, flicker
only and both. The DCO noise dithers the quantisation, so the runs do not add in power (at tt the
white run reads 7.6 ps against 8.6 ps with no noise). The share of each DCO source is therefore the
part of its own run that is coherent with the DCO's noise delays (`Dco.lag`).

| Key | Content |
|---|---|
| jitter_ps | run with white and flicker noise |
| quantisation_ps | run with the DCO noise off |
| dco_white_ps, dco_flicker_ps | coherent part of the white only and the flicker only run |
| dco_in_total_ps, rest_in_total_ps | coherent part of the run with both, and the rest of it |
| white_run_ps, flicker_run_ps | whole jitter of the white only and the flicker only run |
| lock_us | longest time from reset release to the lock output |
| carrier_hz, white_s, flicker_h | the carrier and the DCO noise levels the runs used |
| spectra | Welch densities (s²/Hz) of each run's phase error, and of the coherent part of each noise run, on the Welch bins |

At ss_1v14_125c the model bench (bench `model`) measures the DCO noise with `noise.measure` on its
own netlist, runs this case (`benches/model_jitter_cases.py`) on the table it has just measured, and
prints jitter_ps for the row with jitter_quantisation_ps, jitter_dco_white_ps, jitter_dco_flicker_ps,
jitter_dco_in_total_ps and jitter_rest_in_total_ps, and the noise figures as dco_white_jitter_fs,
dco_flicker_h, dco_l_1mhz_dbc and the device groups' shares. It does not do so at tt and ff, where
the noise decks would add about 10 CPU-minutes a corner and the row does not apply.

`python3 benches/dev/run_jitter.py --corner ss --white 2.75e-13 --flicker 3.32e-10` runs the case on
one corner table in `build/jitter/`. The figures below were made by a temporary `noise` bench entry
that called `measure`, `report` and this runner, through `signoff sim signoff/adpll.toml noise` at tt
and at ss_1v14_125c.

| Model at FCW 12 (ps rms, 10 kHz to 25 MHz) | tt | ss_1v14_125c |
|---|---|---|
| Jitter | 10.15 | 7.62 |
| Quantisation (TDC and TRK steps, noise off) | 8.60 | 6.81 |
| DCO white | 2.51 | 2.96 |
| DCO flicker | 3.45 | 3.02 |
| DCO in the run with both, and the rest | 3.26, 9.62 | 3.75, 6.64 |
| CPU of the four runs | 172 s | 189 s |

`doc/plots/phase_noise_ss.png` draws the spectra of the model bench at ss_1v14_125c (`python3
doc/plots.py build --only phase_noise_ss.png`, from the bench run of `signoff sim signoff/adpll.toml
model --corner ss_1v14_125c` that gave 7.83 ps): L(f) = S_φ(f) / 2 of the locked loop with every
source, of the quantisation alone and of the DCO's coherent white and flicker parts, averaged in
tenth-decade bins, beside the free-running DCO from the same noise levels (f₀³σ² / f² for white
period jitter σ, f₀²h / 2f³ for flicker). In band the locked loop sits near −100 to −106 dBc/Hz,
above each source alone, and the quantisation shows a tone near 4 MHz; above the 1.2 MHz bandwidth
the loop follows the free-running DCO.

At ss_1v14_125c, the jitter row's corner, the model gives 7.6 ps against the limit of 15 ps. The
budget of the architecture sets 8.9 ps for TDC quantisation and 5.1 ps for the TRK step (7.0 ps with
the measured step of 275.7 kHz), and 6.2 ps for a DCO at L(1 MHz) = −100 dBc/Hz. The model's
quantisation of both steps together is 6.8 ps. The DCO's part is 3.7 ps at −101.2 dBc/Hz, because
most of L(1 MHz) is flicker, and a 1/f³ slope leaves less noise above the loop bandwidth than the
1/f² slope that the budget assumed. The reference buffer and window (1.0 ps in the budget) are not
in the model.

## Linear model of the tracking loop

`model/tracking.py` holds a discrete-time linear model of the tracking loop as the logic closes it,
one sample a reference cycle, with phases in DCO periods. The phase error of a window enters the four
IIR stages on the next ckr edge, the regT product reads the registered last stage, and the trk code
is registered on the second ckr edge after its window (`latency` 2, or 1 before the pipeline cut). A
code acts on the DCO from ckr plus the model's apply delay and the TDC freezes at the end of the
window, so a new code runs for only part of the first interval between samples (`sample` and
`update`, fractions of the reference period; `cycle_timing` takes them from a corner table). The
gain is regT · K_TRK / f_ref, 1 when regT matches the bank. `Loop.transfer` gives the closed loop,
read at the freeze or, as the model bench reads it, on the reference grid, and `Loop.run` the phase
error of each window for a reference ramp (an FCW step, or the DCO's error at its preset).
`noise_rms` integrates a source's output over 10 kHz to 25 MHz, and `Jitter` scales measured terms
with it. `lol_free` applies the blank after an FCW step to a phase error.

With a code acting at the freeze the model gives the plan's figures: 0.81, 1.15 and 1.56 MHz with
one cycle of latency, and 0.90, 1.35 and 1.87 MHz with 0.97, 0.80 and 0.71 dB of peaking with two,
at 0.75, 1 and 1.25 of the gain. Against the model, read on the bench's 16 frequencies with each
corner's timing and its own loop gain (1.00, 1.07 and 1.00 at tt, ss and ff, from regT and the bank's
slope at the locked code):

| Loop, nominal FILT | tt | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| One cycle, model bench (its own tables) | 1.186 MHz, 0.35 dB | 1.222 MHz, 0.10 dB | 1.244 MHz, 0.24 dB |
| One cycle, model on the committed tables | 1.197 MHz, 0.27 dB | 1.242 MHz, 0.10 dB | 1.242 MHz, 0.27 dB |
| One cycle, linear model | 1.124 MHz, 0.50 dB | 1.242 MHz, 0.48 dB | 1.128 MHz, 0.50 dB |
| Pipelined, model on the committed tables | 1.305 MHz, 0.42 dB | 1.436 MHz, 0.54 dB | 1.383 MHz, 0.40 dB |
| Pipelined, linear model | 1.314 MHz, 0.56 dB | 1.453 MHz, 0.54 dB | 1.319 MHz, 0.56 dB |
| Pipelined, model bench (its own tables, CI pass of revision 432ed09) | 1.489 MHz, 0.67 dB | 1.436 MHz, 0.57 dB | 1.305 MHz, 0.43 dB |

The model reads the bandwidth 1 % below to 10 % above the linear model and the peaking up to 0.4 dB
below it, the peaking being good to a few tenths of a dB in the model. On the bench's grid the
bandwidth reads about 5 % under the true −3 dB point (1.390 MHz for the pipelined loop at tt). For an
FCW step of −38/256 at ss (regT 208.5, loop gain 1.07) the linear model gives a peak of 22.3 TDC
steps and 6.4 steps after 128 cycles, and the model on the pipelined logic peaked at 23.8 steps.
`model/filt_table.py` screens the FILT settings with it (doc/logic.md).

## Logic bench

`python3 benches/logic.py`, run from the project root, works in `$SIGNOFF_DIR` or else in
`build/logic/`. It first runs the Icarus reset test, `tests/logic/reset_tb.sv`, which holds rst_n low
with ref_b, ckr and ckv8 running, releases it and counts the outputs that show an x or z bit at the
end of the reset or in the 12 reference cycles after it (reg_rdata at every address). It then builds
`rtl/*.sv` (the d_cosim wrapper aside) with `adpll_ctrl` as top and runs every cocotb case in
`tests/logic/test_*.py` in one Icarus process, with seed 1. It prints `failures` (failed cases) and
`reset_unknowns`, and one `listed miss` line on stderr for each failed case. A missing or unreadable
results file, or a case that did not run, stops the bench with a non-zero exit. Each case logs the
figures it judged in `cocotb.log`.

Every case judges the DCO truth of the model, the lock output and the registers. The lock time limit
is 5 µs, the frequency limit 0.1 % of FCW · 50 MHz over the last microsecond, and a false lock is
lock high with the DCO more than 0.2 % off the target, in windows of 100 ns. "At once" allows five
reference cycles after the register write, for the crossing into the ckr domain.

| Case | Stimulus | Checks |
|---|---|---|
| cold_start_C_fcw_F | cold start at tt, ss and ff, FCW 9, 10.5 and 12, 8 µs | lock time, lock asserted and held, frequency, no cal_fail |
| fcw_step_inside_trk_range | FCW 12 to 12 − 4/256 in lock | lock held, no lol, standing phase error under one step after 6 µs |
| fcw_step_beyond_half_trk_range | FCW 12 to 11.5 in lock | lock falls at once, relock at 11.5 |
| reference_stop_without_drift, _with_drift | the reference stops for 2 µs, the DCO falls by 8 % meanwhile in the second | ref_lost, lock low within 1.2 µs of the last edge and until 24 cycles after the first edge back, no false lock, relock |
| calibration_dco_out_of_reach | every DCO frequency scaled so that the top is 570 MHz, FCW 12 | cal_fail, CODES and the DCO codes held for 50 cycles, lock never asserted |
| calibration_tdc_out_of_trim | TDC step scaled so that the slowest trim code gives 95 ps | as above |
| dco_disabled_in_lock | CTRL.en cleared in lock, then set | lock falls within one reference cycle, the DCO stops, relock |
| fcw_rewritten_9_to_12 | FCW 9 to 12 in lock | lock falls at once, relock at 12 |
| drift_within_band | DCO −1 % over 40 µs in lock | lock held, no lol, frequency, no false lock |
| drift_across_band | DCO +5 % over 60 µs in lock | exactly one fall and one rise of lock, frequency, no false lock |
| refused_register_writes | FCW 0x8FF and 0xC01, post_sel 3, REGA 0, REGT 0, FILT α 0, a write to CODES, with the DCO stopped | reset values, each write refused with fcw_err set and every other register unchanged, fcw_err cleared by writing 1, FCW 0x900 taken |
| dr1_acq_residual_of_one_step | DCO raised by one ACQ step as ACQ ends | lock time and the rest of a cold start |
| dr2_dco_gains_low, _high | ACQ and TRK steps at 0.75 and 1.25 of the table | as a cold start |
| dr5_every_fast_count_at_top | lock at FCW 12 − 4/256 | vpa_q takes all eight values at cks, phase within one step, lock held, no lol |
| dr6_dr7_target_at_band_top, _bottom | FCW at the top and bottom of the band whose edge lies nearest 525 MHz | as a cold start |
| dr8_trim_at_slow_end, _fast_end | TDC step scaled so that 112 ps falls on trim code (0, 3) or (3, 0) | as a cold start, and the step in use within 100 to 125 ps |
| dr18_acq_near_bottom, _top, _bottom_fcw_9 | DCO scaled at ACQ entry so that the target lies at acq 2 or 29 | as a cold start |
| r1_no_dead_zone | lock at FCW 11 + 37/256, DCO −0.05 % over 10 µs | phase within one step, lock held, no lol |
| r6_fcw_9 | cold start at FCW 9, 12 µs | as a cold start |
| largest_step_C, _gain_low, _gain_high, _ss_filt_integral_halved | lock at FCW 12 at tt, ss and ff, DCO gains 0.75, 1 and 1.25 set before the start (FILT 0x2B3 in the last), the largest step that TRK accepts down, 6 µs, then up | lock held, no lol, TRK kept |
| settling_monitor_waits_eight_cycles | cold start at tt, FCW 12, with the DCO scaled so that the nearest band's mid codes give 600 MHz | ACQ hands over to TRIM after exactly 8 cycles of acq within one code, then as a cold start |

In lock at an integer FCW the count at cks advances by exactly FCW each cycle, whatever the reference
phase does, so vpa_q holds two values. The DR5 case therefore sweeps the phase through the FCW's
fraction. The FCW step case takes the new FCW as entering the reference phase 0 to 5 reference
cycles after the write edge, and judges the delay that fits best. The first logic takes it 5 cycles
after the edge.

## Logic bench results

On the logic as it stands (`python3 benches/logic.py`, about 48 s of CPU) every one of the 34 cases
passes and the reset test finds no unknown output. The cold starts lock in 2.65 to 2.83 µs at tt,
3.61 to 4.01 µs at ss_1v14_125c and 3.25 to 3.85 µs at ff_1v26_m40c on the committed tables. The
first run on the first whole logic missed four cases (the upper VPA copies released after the fast
counter, T_V from like edges at a slow trim, and a REGA reset value that the register map had wrong),
and a later one the drift across a band (a stale trk on the first TRK cycle); each fault of the logic
is described in doc/failures/rtl.md.

The case settling_monitor_waits_eight_cycles puts the DCO's mid codes on the target, so acq holds
still from the first compare of the settling monitor, and counts the cycles of acq within one code
before ACQ hands over to TRIM. It must count 8. The planted fault tests/faults/settling_monitor.patch
makes it 7, and no other case notices.

## Model bench

`python3 benches/model_bench.py` is the command bench `model` of `signoff/adpll.toml`. It runs once at each
corner with every leaf cell, and works in `$SIGNOFF_DIR`. It first measures the corner's tables through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the calibration, band-end, ACQ and TRK fresh starts
(`dco.table_points`, written to `dco_points.csv`) and the trim and window decks of the tdc bench
(`tdc.trim_codes`), with at most two ngspice processes at once. The trim code is chosen as the tdc bench chooses it. The window deck
runs on to smp here, and smp_delay_ns is the delay from ref_b to smp of edge_enabler alone at that
code, because the whole-TDC ramp deck that gives the tdc bench its figure would cost about four
CPU-minutes more. The two differ by +0.05 ns at tt, +0.37 ns at ss_1v14_125c and −0.03 ns at
ff_1v26_m40c, and every other entry of the tables equals those in `tests/cases`. The table is written
as `corner_<corner>.json` in the bench folder, never into `tests/cases`, and the bench prints its fit
error.

The model then runs with the logic in one cocotb run of `benches/model_cases.py` under Icarus, with
seed 1 and without DCO jitter.

| Case | Stimulus | Result |
|---|---|---|
| cold_starts | a cold start at each of the 25 FCW codes below, 8 µs from reset release, each from its own reset through the harness | lock time of the harness (phase at every later reference edge within one TDC step of n·FCW plus a constant), final state and cal_fail |
| transfer_fcw_12 | cold start at FCW 12, then from 8 µs on a reference phase modulation at 16 frequencies in turn | DCO and reference delays at every reference edge of each measured span |

The codes of the cold starts are listed once, with the reason for each, as `LOCK_CODES` in
`benches/model_bench.py`. Besides FCW 9, 10.5 and 12 they hold one code from each window where the
TRIM rule changes, within 4/256 of k + 1/16, k − 1/16, k + 3/32, k − 3/32 and k for k = 9 to 12 inside
9.0 to 12.0 (16 windows). The windows of a class take in turn, by k, the low end, the high end and a
code inside, and six codes come from outside every window. The codes inside and outside were drawn
once with numpy's `default_rng(23)`, and `tests/test_model_bench.py` draws them again. A code that
never locks fails the case only after every code has run, and the bench then names each such code.
The case took 23 s of the 128 s of CPU of the cocotb run at tt on `tests/cases/corner_tt.json`
(revision a18bb4c), against about 3 s for the three cold starts it replaced.

The modulation delays each ref_b edge due at t by m(t) = A·sin(2π·f·(t − t₀)), so the TDC window,
smp, cks and ckr all move with it. A is 3 TDC steps at the trim code in use (341.9 ps at tt). The
frequencies are 16 points spaced evenly on a log axis from 50 kHz to 10 MHz (50.0, 71.2, 101.3,
144.3, 205.4, 292.4, 416.3, 592.6, 843.7, 1201.1, 1710.0, 2434.4, 3465.7, 4934.0, 7024.2 and
10000 kHz). Each frequency starts at t₀ with zero delay and runs whole periods: at least 6 µs and
one period of settling, then at least 36 µs and 12 periods that are measured. The DCO delay is read on
the unmodulated reference grid, −(φ(nT_ref) − n·FCW)/(FCW·f_ref), so it does not contain the
reference edge's own shift. A sine at f with an offset is fitted by least squares to the DCO delay and
to m over the measured span, and H is the ratio of the two complex amplitudes. |H| is normalised to
its value at 50 kHz. The bandwidth is the first fall below −3.01 dB, interpolated linearly in dB
against log frequency, and the peaking is the largest normalised level over the 16 frequencies.

| Figure | Content |
|---|---|
| fit_error_khz, fit_error_ppm | worst difference of the DCO table from the measured points |
| lock_time_fcw_<code>_us | lock time of each cold start, the FCW code in three hex digits (lock_time_fcw_a80_us for 10.5) |
| lock_time_us | the worst of the 25, for the lock_time row, printed only when every code locked |
| transfer_<f>khz_db | normalised \|H\| at each frequency, also in `transfer.csv` with the phase |
| modulation_ps | the amplitude A |
| recentring_moves, loss_of_lock | pvt or acq changes and the sticky lol bit during the modulation |
| bandwidth_mhz, peaking_db | for the bandwidth and peaking rows |
| table_cpu_s, model_cpu_s | CPU time of the bench with its ngspice and Icarus processes, after the tables and in all |

The bench exits non-zero when a simulation or a cocotb case fails, a result file is missing or
unreadable, a cold start at any of the 25 codes has no lock time, the loop leaves TRK during the
modulation, the ref_b edges are not moved by the planned delay, or |H| has no −3 dB crossing below
10 MHz.

In lock the modulation asks little of the DCO at low frequencies. At 50 kHz the frequency swing
2π·f·A·f_DCO is about 64 kHz at tt, under half of the 166.5 kHz TRK step, so the loop follows by
toggling trk and the measured |H| is that of a quantised loop (1.009 at 50 kHz at tt). The low-frequency levels therefore
move with the amplitude and the length of the measurement. Runs of the same cases at tt with 12 µs
and 4 periods measured gave a bandwidth of 1.26, 1.18 and 1.20 MHz and a peaking of 0.11, 0.48 and
0.52 dB at 2, 3 and 4 steps, and 3 steps over 36 µs gave 1.19 MHz and 0.29 dB. The peaking figure is
thus good to a few tenths of a dB, and the bandwidth to about 5 %.

### Results

From `signoff sim signoff/adpll.toml model` at each corner (schematic), made before the cold starts
covered the 25 codes, when they ran at FCW 9, 10.5 and 12 alone.

| Corner | Fit error | smp_delay | A | Lock time at FCW 9, 10.5, 12 | lock_time_us | bandwidth_mhz | peaking_db | model_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 239.0 kHz (386 ppm) | 4.803 ns | 341.9 ps | 2.71, 2.69, 2.53 µs | 2.71 | 1.194 | 0.291 | 513 |
| ss_1v14_125c | 1003.9 kHz (1588 ppm) | 5.643 ns | 314.1 ps | 3.73, 3.69, 3.63 µs | 3.73 | 1.222 | 0.100 | 511 |
| ff_1v26_m40c | 80.8 kHz (134 ppm) | 4.448 ns | 305.1 ps | 3.39, 3.25, 3.85 µs | 3.85 | 1.239 | 0.267 | 533 |

In the `.ci/run` pass of the revision that moved the loop's transistor decks to trtol 7 (the model
bench itself unchanged but for the TDC trim deck, one line a deck) the figures were 2.71, 3.73 and
3.85 µs, 1.186, 1.222 and 1.244 MHz, and 0.352, 0.100 and 0.239 dB at tt, ss_1v14_125c and
ff_1v26_m40c, within the spread that the peaking and bandwidth show from run to run.

In the `.ci/run` pass of revision 432ed09, on the pipelined tracking loop and over the 25 codes, the
worst lock times were 4.05 µs (0x9EC), 4.49 µs (0xA6C) and 4.63 µs (0xB33), the bandwidth 1.489,
1.436 and 1.305 MHz and the peaking 0.674, 0.566 and 0.425 dB at tt, ss_1v14_125c and ff_1v26_m40c,
and the jitter at ss_1v14_125c 10.60 ps (8.55 ps with the DCO noise off, 5.23 ps of DCO noise in the
run with both). The lol bit was set during the modulation at every corner.

No pvt or acq code moved during the modulation at any corner. At tt the lol bit was set. Near
2.4 MHz |1 − H| is largest (about 1.3), and the phase error reaches about 4.1 steps there, just
over the 4-step threshold of loss of lock. lol clears the lock output but does not act on the loop.

The tables take 381 to 425 s of the CPU time and the cocotb run 95 to 132 s, on a machine that
carried other work. Earlier runs of the same bench took 466 to 491 s in all. The same cases at
ss_1v14_125c with the ramp deck's smp_delay of 5.275 ns gave lock times of 4.01, 3.61 and 3.79 µs,
a bandwidth of 1.242 MHz and a peaking of 0.096 dB, so the lock time moves by about 0.3 µs with the
edge on which cks falls.

| Frequency (kHz) | tt (dB) | ss_1v14_125c (dB) | ff_1v26_m40c (dB) |
|---|---|---|---|
| 50.0 | +0.000 | +0.000 | +0.000 |
| 71.2 | +0.029 | +0.033 | +0.031 |
| 101.3 | +0.056 | +0.100 | +0.081 |
| 144.3 | +0.136 | +0.011 | +0.123 |
| 205.4 | +0.108 | -0.336 | +0.267 |
| 292.4 | +0.291 | -0.236 | +0.243 |
| 416.3 | +0.228 | +0.002 | +0.210 |
| 592.6 | -0.099 | +0.030 | -0.174 |
| 843.7 | -1.392 | -1.337 | -1.708 |
| 1201.1 | -3.036 | -2.880 | -2.782 |
| 1710.0 | -5.341 | -5.545 | -5.365 |
| 2434.4 | -8.653 | -9.059 | -8.745 |
| 3465.7 | -13.043 | -13.338 | -12.829 |
| 4934.0 | -18.352 | -18.279 | -17.898 |
| 7024.2 | -24.351 | -24.687 | -24.413 |
| 10000.0 | -31.480 | -31.953 | -32.262 |

## FCW sweep

`make fcw-sweep` runs `benches/fcw_sweep.py`, which starts the model cold at every FCW code from 0x900
to 0xC00 (769 codes) at tt, ss_1v14_125c and ff_1v26_m40c on the corner tables of `tests/cases`. The
codes of a corner are dealt in turn to the workers (`FCW_SWEEP_WORKERS`, 3 unless set), and each share
runs in one Icarus process of `benches/fcw_sweep_cases.py` in its own folder under `build/fcw_sweep/`,
with one reset through the harness before each code. `FCW_SWEEP_CORNERS` narrows the corners and
`FCW_SWEEP_OUT` moves the report.

Each code is run for 8 µs from reset release. It fails when its model lock time is missing or not
under 5 µs, when cal_fail is set at the end, or when the lock output is low at the end. The per-code
results, with the final state, lol, ref_lost and codes, go to `build/fcw_sweep/results.csv`. The
report `doc/fcw_sweep.md` names the generator and the git revision in its first line, and gives for
each corner the codes run, every failed code with its class window and its misses, the worst lock
time with its code, and the CPU time. A share whose Icarus run fails, and a code with no result or
with two, fail the target, and the report is then not written. A corner costs about 12 CPU-minutes
(735 s at tt at revision 2251c98, 4.2 minutes of wall time with three workers).


The sweep at revision 1d82347 (model, all three corners, 44 CPU-minutes) failed no code at tt, two
at ss_1v14_125c and one at ff_1v26_m40c; the worst lock times were 4.29 µs (0xBDB), 4.97 µs (0x9B0)
and 5.07 µs (0x99E, the one miss at ff). The two misses at ss, 0xA51 and 0xBE3, end in cal_fail in
TRIM's second measurement, and the miss at ff is an ACQ that moved a band; their causes are in
doc/failures/rtl.md. None of the three lies in a class window, so the lock_time row, which takes
the class codes, does not run them.
