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
TRK sweeps of the one band in which the dco bench measures them, interpolated linearly between the
measured codes and scaled so that a(31) + b(63) = 1, and the same shares serve every band. Every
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
ckv8 and none for an edge of ckv. A 400 µs run with jitter at FCW 12 takes about 50 s of CPU.

## Lock time

The phase error at reference edge n is

e_n = (φ(t_n) − n · FCW − c) / (FCW · f_ref),

with c the mean of φ(t_n) − n · FCW over the last 32 edges of the run. The lock time is the time from
reset release to the first reference edge after which |e_n| stays below one TDC step at the trim code
in use. It is undefined when the last edges are not within one step.

## Tables

`model/make_cases.py` writes `tests/cases/corner_tt.json`, `corner_ss.json` and `corner_ff.json`
from the dco bench's `dco_points.csv`, the tdc bench's `tdc_codes.csv` and the figures the tdc bench
prints, at tt, ss_1v14_125c and ff_1v26_m40c. `make cases` runs both benches at every corner and the
generator after them.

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
| step_scale | multiplies the TDC step and window of every trim code |
| Reference(stop, resume, modulation) | a reference that stops and returns, and m(t) for phase modulation |

The model gives the true rising edges of ckv (`Dco.rising_edges`), the phase and mean frequency over
any past span, the phase at every reference edge, the vpa_q value at every cks, every code change and
every change of the lock output.
