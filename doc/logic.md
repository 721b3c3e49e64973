# Loop logic

The logic (rtl/, top adpll_ctrl) calibrates the DCO after reset, closes the tracking loop on the
TRK bank, reports lock and holds the register block. It runs in three clock domains. ref_b clocks the
register block and the start-up control, because it runs whenever the reference does. ckr, the
reference retimed on the DCO, clocks the sequencer and the loops, and exists only while the DCO runs.
ckv8, the DCO divided by 8, clocks the upper VPA counts, the reference watchdog and the lock output.

## Sequence

| State | Code | Action | Leaves when | Cycles at tt (adpll_ctrl_tb) |
|---|---|---|---|---|
| RESET | 0 | codes mid-scale, trims mid, DCO off, dividers reset | rst_n released, two ref_b edges | 2 |
| START | 1 | DCO on; the ckr domain leaves reset 8 reference cycles later and waits for the register fields | fields received | 12 |
| PVT | 2 | successive approximation from the MSB at acq 16, trk 32; a bit is kept while the count shows the DCO below the target plus half a band step (2.3 %); 4-cycle counts, 8-cycle counts in the last two trials, each after two cycles of settling | fifth trial | 43 |
| ACQ | 3 | frequency loop on 8-cycle counts, about four acq codes a count, until the count is within ±2 of 8·FCW; then the phase error is realigned and acq = acq_base + regA·PHE; acq stuck at an end for 4 cycles moves pvt one band | acq within ±1 of its reference for 8 cycles | 28 |
| TRIM | 4 | the reference accumulator gains FCW ± 1/16 a cycle, away from the nearer end of the ACQ range, so the DCO phase sweeps one period past the window; 4 samples dropped, then the mean of 16 like-edge distances; τ = 20 ns / ((FCW ± 1/16)·T_V) must lie in 100 to 125 ps, otherwise the code predicted nearest 112 ps from the typical step table is tried once | τ in range | 21, or 57 with a second try |
| GAIN | 5 | open loop at acq_settled: trk 48, trk 16, and acq ± 1 at trk 16, each two cycles of settling and a least-squares slope over 10 phase samples; regT = 32 codes over the slope difference, the ACQ-to-TRK ratio, and trk and the integral preset to cancel the error | fit done | 39 |
| TRK | 6 | type-II filter on PHE; re-centring; count check every 8 cycles; reference return | runs on | |
| FAIL | 7 | cal_fail, codes held | restart, FCW write | |

The cycle counts are those of the cold start at FCW 12 in tests/rtl/adpll_ctrl_tb.sv, whose DCO has
the typical corner's band ratio and bank gains. The DCO phase stays within one TDC step of the
reference from cycle 143 (2.9 µs), and lock is asserted 16 cycles after TRK begins.

The phase error is PHE = R_R − R_V − Δt_r/T_V in DCO periods, Q8.8, unwrapped to within half a
period of its last value and clamped at ±128 periods. A realignment sets R_R to the measured DCO
phase plus half a TDC step, so that the loop settles on a tap boundary. T_V is the running average
of 16 like-edge distances until TRIM has measured it; TRK holds the TRIM value, corrected from the
swept frequency to FCW, because a running average in lock is biased by the static phase.

The tracking filter has four IIR stages y += λ(x − y), a proportional path α_T·regT and an integral
ρ_T·regT, with states carrying 20 fractional bits and rounding at every step (FILT sets α_T, ρ_T and
λ). The regT product reads the registered last IIR stage, a pipeline cut that halves the path, so a
trk code is registered on the second ckr edge after its window.

## Tracking

When trk leaves 8 to 55, acq steps one code towards the middle and the integral and trk shift by the
ACQ-to-TRK ratio measured in GAIN, in the same cycle. With acq at an end, the move to the next PVT
band is a declared relock: lock is cleared and the sequence runs ACQ and GAIN in the new band. trk at
0 or 63 for 4 cycles, or an 8-cycle count more than 2 from 8·FCW, sends the loop back to ACQ.

An FCW write within half the TRK range (31.5 codes at the regT in use) is followed in TRK, and loss
of lock is blanked for 128 cycles after it. A larger change restarts at PVT and clears lock on the
ref_b edge of the write, because the ckr domain takes the new word a few cycles later.

## Lock and reference loss

Lock is declared after 16 cycles with |PHE| below one TDC step in TRK. Loss of lock, |PHE| above 4
steps for 4 cycles, is armed only once locked, sets the sticky lol and clears lock. The lock output
rises through a two-flop synchroniser in the ckv8 domain and falls at once: when the sequencer leaves
TRK, when CTRL stops the DCO, during an FCW change beyond half the TRK range, and when the watchdog
sets ref_lost.

When the reference stops, ckr stops with it, so the codes hold and the DCO runs free. The watchdog
in the ckv8 domain samples ckr_ticks, a two-bit Gray count of ckr edges, through a two-flop
synchroniser, and sets ref_lost after 8 ckv8 cycles without a change. It is armed by the first change
after reset, because the ckr domain leaves reset a few cycles after the ckv8 domain and a fast DCO
would otherwise time out during START. ref_lost clears at the next change, after the reference
returns. The limits of this scheme depend on the DCO frequency only.

| DCO frequency | Watchdog |
|---|---|
| below about 120 MHz | four ckr edges can fall in one ckv8 cycle, so the Gray count can alias |
| 330 MHz and above | ref_lost within 0.3 µs of the last reference edge: at most 12 ckv8 cycles after the last ckr edge, one of them for a metastable sample |
| above about 2.7 GHz | a reference cycle can outlast the timeout, so ref_lost can be set falsely |

The locked range, FCW 9 to 12 with ±8 % drift, is 414 to 648 MHz, and the DCO's bands span 185 MHz
to 1.56 GHz over the corners.

ref_lost clears the lock detector asynchronously and freezes the sequencer with its codes. When ckr
returns, the first 8-cycle count is compared with 8·FCW. Within ±2 counts R_R is realigned and TRK
resumes, otherwise ACQ starts again with its frequency loop, followed by GAIN while gain_auto is
set. Lock is declared again only after 16 cycles that follow a passed check. Note that a passed check
can leave the DCO almost 3 counts off (3.6 % at FCW 10.5), beyond what TRK covers at tt, and trk
then reaches 63 or 0 within a few cycles and sends the loop back to ACQ.

The logic bench (python3 benches/logic.py) stops the reference in the model at tt for 3 µs at
FCW 10.5, with the DCO drifting −8, −3, 0, +3 and +8 % during the stop, each at four alignments one
reference cycle apart (tests/logic/test_reference_stop.py). Lock fell 0.16 to 0.17 µs after the last
reference edge and returned 0.67 to 4.19 µs after the first returning edge, and the model's phase
was within one TDC step of the reference within 2.72 µs of that edge. At FCW 12 with 2 µs stops,
without drift and with −8 %, lock fell after 0.15 µs, and at FCW 9 with −8 %, the slowest locked
DCO, after 0.19 µs.

## Registers

The register port (reg_addr, reg_wdata, reg_we) is sampled on the rising edge of ref_b, and
reg_rdata is a combinational read. A write outside a field's range is refused whole and sets
fcw_err. Fields cross into the ckr domain as one word behind a request and acknowledge handshake,
and are sent again whenever the ckr domain leaves reset. Status and codes cross back through
synchronisers, a word being taken only when two successive samples agree.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] en, [1] pd, [2] gate, [4:3] post_sel (0 ÷1, 1 ÷2, 2 ÷4; 3 refused), [5] trim_auto, [6] gain_auto, [7] restart (write 1, reads 0) | 0x65 |
| 1 | FCW | [11:0] Q4.8, 0x900 to 0xC00 | 0xC00 |
| 2 | REGA | [15:0] ACQ codes per DCO period, Q8.8, not 0 | 12.0 |
| 3 | REGT | [15:0] TRK codes per DCO period, Q10.6, not 0 | 300.0 |
| 4 | FILT | [3:0] α_T·32 (1 to 15), [7:4] −log2 ρ_T (6 to 14), [9:8] 4λ − 1 | 3, 10, 2 |
| 5 | TRIM | [1:0] va, [3:2] cs | 2, 2 |
| 6 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] ref_lost, [4] fcw_err, [10:8] state | 0 |
| 7 | CODES | [4:0] pvt, [9:5] acq, [15:10] trk, read only | |

lol, cal_fail, ref_lost and fcw_err are sticky and cleared by writing 1. REGA, REGT and TRIM read
the values in use while the DCO runs: the calibrated ones while gain_auto or trim_auto is set, the
written ones otherwise. CTRL.pd stops the DCO, holds the dividers in reset and gates the TDC.

cal_fail is set, with the codes held, when pvt would move beyond 0 or 31, when ACQ has not settled
after 128 cycles, when no trim code gives τ in range, or when the fitted TRK gain lies outside a
quarter to four times its nominal 166 kHz a code.

## FILT settings and FCW steps

FILT is to accept only the settings that meet every loop row of the specification in the linear model
of the tracking loop (`model/tracking.py`), at tt, ss_1v14_125c and ff_1v26_m40c and over ±25 % of
loop gain: bandwidth 0.5 to 2 MHz, peaking at most 1.5 dB, lock within 5 µs of reset release and
jitter at most 15 ps at the slow corner. `python3 model/filt_table.py` screens all 540 settings and
writes the accepted ones to `tests/cases/filt_table.json`. It holds these margins: the true −3 dB
point within the limits and the model bench's reading of it (16 frequencies) within them by 5 %,
peaking at most 1.1 dB, jitter at most 13.5 ps, and |PHE| below one TDC step within 10 cycles of the
GAIN preset with a frequency error of 0.06 TDC steps a cycle, 1.5 times the largest of seven cold
starts (TRK can start 4.8 µs after release). The jitter scales the model bench's 7.8 ps at the
nominal setting, before the pipeline cut, term by term with each term's noise transfer.

Ten settings pass, and the rule takes all of them: a = 3, r = 10 to 14, l = 2 or 3. A smaller α_T
settles too slowly from the preset or falls under 0.5 MHz at 0.75 gain, a larger one exceeds 2 MHz
at 1.25 gain, and λ of 1/4 or 1/2 peaks by 2.4 dB or more.

| FILT | a, r, l | Bandwidth (MHz) | Bench reading (MHz) | Peaking (dB) | Jitter (ps) | Step (steps a cycle) | C |
|---|---|---|---|---|---|---|---|
| 0x2A3 | 3, 10, 2 | 0.92 to 1.94 | 0.86 to 1.86 | 0.98 | 8.5 | 4.39 | 226492 |
| 0x2B3 | 3, 11, 2 | 0.86 to 1.91 | 0.80 to 1.82 | 0.49 | 8.4 | 0.91 | 47710 |
| 0x2C3 | 3, 12, 2 | 0.83 to 1.89 | 0.79 to 1.82 | 0.22 | 8.5 | 0.46 | 24117 |
| 0x2D3 | 3, 13, 2 | 0.82 to 1.88 | 0.80 to 1.83 | 0.07 | 8.5 | 0.33 | 13107 |
| 0x2E3 | 3, 14, 2 | 0.81 to 1.87 | 0.80 to 1.83 | 0.01 | 8.6 | 0.26 | 13107 |
| 0x3A3 | 3, 10, 3 | 0.80 to 1.63 | 0.75 to 1.55 | 0.91 | 8.1 | 4.32 | 226492 |
| 0x3B3 | 3, 11, 3 | 0.75 to 1.57 | 0.69 to 1.48 | 0.47 | 8.1 | 0.91 | 47710 |
| 0x3C3 | 3, 12, 3 | 0.72 to 1.54 | 0.68 to 1.47 | 0.21 | 8.2 | 0.46 | 24117 |
| 0x3D3 | 3, 13, 3 | 0.70 to 1.52 | 0.69 to 1.48 | 0.06 | 8.3 | 0.25 | 13107 |
| 0x3E3 | 3, 14, 3 | 0.70 to 1.51 | 0.69 to 1.48 | 0.01 | 8.3 | 0.25 | 13107 |

Every figure is the worst over the three corners, ckr 1 to 2 DCO periods after smp at FCW 9 to 12,
and loop gains 0.75 to 1.25. At the nominal setting the bandwidth at 1.25 gain is the tightest row
(1.94 MHz, read as 1.86 MHz), then the peaking at 0.75 gain (0.98 dB). The corners of
the accepted region were run in the model with FILT written through the register port, the
modulation case of the model bench and its cold start (`benches/dev/run_filt_corners.py`). The loop
gain was moved after lock by scaling the TRK bank against the regT that GAIN had measured, and at ss
the bank's own slope at the locked code is already 1.07 of the fitted one.

| FILT | Corner | Loop gain | Bandwidth (MHz) | Peaking (dB) | Linear model, bench reading (MHz, dB) |
|---|---|---|---|---|---|
| 0x2A3 | tt | 1.00 | 1.305 | 0.42 | 1.314, 0.56 |
| 0x2A3 | ss | 1.34 | 1.931 | 0.83 | 2.000, 0.54 |
| 0x2A3 | ss | 0.80 | 0.949 | 0.53 | 0.948, 0.62 |
| 0x2E3 | tt | 1.00 | 1.243 | 0.04 | 1.270, 0.00 |
| 0x2E3 | ss | 1.34 | 1.877 | 0.12 | 1.972, 0.00 |
| 0x3A3 | tt | 1.00 | 1.165 | 0.22 | 1.091, 0.48 |
| 0x3A3 | ss | 0.80 | 0.877 | 0.21 | 0.825, 0.54 |
| 0x3E3 | tt | 1.00 | 1.133 | 0.03 | 1.027, 0.00 |
| 0x3E3 | tt | 0.75 | 0.690 | 0.05 | 0.694, 0.00 |

Every run locked 2.83 µs (tt) or 3.83 µs (ss) after release, with |PHE| under one step from the first
TRK cycle, and FILT does not act before TRK. The model reads the bandwidth 5 % below to 10 % above
the linear model, and 3 to 5 % below it where the bandwidth is highest.

An FCW step Δ that TRK follows drives PHE to about Δ/(α_T·gain) periods near cycle 19 (27 at 0.75
gain), and the integral path then brings it back with a time constant near α_T/ρ_T cycles. Loss of
lock is blanked for at least 32 cycles after the step, then until |PHE| is below 3 steps, and for at
most 256 cycles. The blank ends a step under the 4-step threshold of loss of lock because the reading
dithers by up to 0.8 step on the falling tail: a blank that ended at 4 steps lost lock at the
crossing in 5 of the 10 step cases below, and so did the 128-cycle blank. The step in 1/256 of the
FCW that TRK accepts is

d ≤ min(⌊516096 / regT⌋, ⌊C(r) / tv256⌋, 55),

with regT in Q10.6 and tv256 the held T_V in 1/256 TDC step, evaluated once before TRK. C(r) is the
largest step in TDC steps a cycle (table above) for which the linear model loses no lock at any
corner and gain with the reading taken half a step from its linear value, divided by 1.25 and scaled
by 65536, the least over l. The 55 holds the 8-cycle count check of TRK within 2 periods. A larger
step restarts at PVT. At the nominal FILT half the TRK range sets the limit at all three corners.

| Corner | DCO gains | regT | T_V (steps) | Step | Peak \|PHE\| down, up (steps) | Blank down, up (cycles) |
|---|---|---|---|---|---|---|
| tt | 1.00 | 331.1 | 14.96 | 24/256 | 14.1, 13.2 | 140, 161 |
| tt | 0.75 | 456.6 | 14.46 | 17/256 | 9.8, 9.2 | 95, 114 |
| tt | 1.25 | 264.5 | 14.46 | 30/256 | 17.3, 16.0 | 163, 168 |
| ss | 1.00 | 208.5 | 15.97 | 38/256 | 23.8, 23.6 | 186, 197 |
| ss | 0.75 | 279.3 | 15.84 | 28/256 | 17.6, 16.5 | 159, 168 |
| ss | 1.25 | 165.9 | 14.71 | 48/256 | 27.8, 27.5 | 201, 204 |
| ff | 1.00 | 551.9 | 16.47 | 14/256 | 9.1, 8.4 | 104, 105 |
| ff | 0.75 | 733.4 | 14.17 | 10/256 | 6.0, 4.9 | 73, 70 |
| ff | 1.25 | 460.2 | 14.46 | 17/256 | 9.4, 9.2 | 108, 113 |
| ss, 0x2B3 | 1.00 | 208.5 | 15.97 | 11/256 | 7.6, 5.6 | 150, 124 |

These are the cases largest_step_* of `tests/logic/test_fcw_step.py` (DCO gains set before the start,
so GAIN moves regT with them, FILT 0x2A3 unless named), run on the logic with the blank and the limit
above. Each step went down, settled for 6 µs and came back, with lock held and no lol. The same steps
with the loop gain moved after lock to 0.70 to 1.25 held lock too, with blanks of 80 to 214 cycles.
At each corner's own loop gain the linear model gives the peaks 0.2 to 1.8 steps lower and the
blanks 6 to 16 cycles longer. As built, FILT
accepts every setting within its field ranges and loss of lock is blanked for 128 cycles with the
step bounded by half the TRK range alone. On that logic five of the cases (tt, tt_gain_high and the
three at ss) lose lock when the blank ends, and they stay listed misses until the rule is built.
