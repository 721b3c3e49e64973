# Loop logic

The logic (rtl/, top adpll_ctrl) calibrates the DCO after reset, closes the tracking loop on the
TRK bank, reports lock and holds the register block. It runs in three clock domains. ref_b clocks the
register block and the start-up control, because it runs whenever the reference does. ckr, the
reference retimed on the DCO, clocks the sequencer and the loops, and exists only while the DCO runs.
ckv8, the DCO divided by 8, clocks the upper VPA counts, the reference watchdog and the lock output.

## Sequence

| State | Code | Action | Leaves when | Cycles at FCW 12, tt / ss |
|---|---|---|---|---|
| RESET | 0 | codes mid-scale, trims mid, DCO off, dividers reset | rst_n released, two ref_b edges | 2 |
| START | 1 | DCO on; the ckr domain leaves reset 8 reference cycles later and waits for the register fields | fields received | 14 |
| PVT | 2 | successive approximation from the MSB at acq 16, trk 32; a bit is kept while the count shows the DCO below the target plus 1.86 %; 4-cycle counts, 8-cycle counts in the last two trials, each after two cycles of settling | fifth trial | 43 |
| ACQ | 3 | frequency loop on 8-cycle counts, about four acq codes a count, until the count is within ±2 of 8·FCW; then the phase error is realigned and acq = acq_base + regA·PHE on the registered PHE; acq stuck at an end for 4 cycles moves pvt one band | acq within ±1 of its reference for 8 cycles | 21 / 21 |
| TRIM | 4 | the reference accumulator gains FCW plus or minus a sweep offset a cycle (below), so the DCO phase sweeps one period past the window within 16 cycles; 4 cycles dropped, then a block of 8 high and 8 low times; τ = 20 ns / (increment·T_V) must lie in 100 to 125 ps, checked as bounds on the block's sum, otherwise the trim code predicted nearest 112 ps from the typical step table is measured once more | τ in range | 27 / 62 |
| GAIN | 5 | waits for the held period (8 cycles), then open loop at acq_settled: trk 48, trk 16, and acq ± 1 at trk 16, each two cycles of settling and a least-squares slope over 10 phase samples; regT = 32 codes over the slope difference D, the ACQ-to-TRK ratio, regA, and trk and the integral preset to cancel the error | fits done, preset and regT known | 50 |
| TRK | 6 | type-II filter on PHE; re-centring; count check every 8 cycles; reference return | runs on | |
| FAIL | 7 | cal_fail, codes held | restart, FCW write | |

The cycle counts are those of cold starts in the model closed around the logic (logic bench tables,
FCW 12). At tt the DCO phase stays within one TDC step of the reference 2.9 µs after release, and at
ss, where TRIM needs its second measurement, 3.9 µs. The lock times over every FCW code are in
doc/fcw_sweep.md.

TRIM's sweep offset keeps the swept ratio at least 1/16 from a whole number, where a nearly whole
ratio would leave the DCO edge standing in the window. The offset is 1/16 in the direction that lies
farther from a whole number (away from the nearer ACQ end when both are equal); where acq is within 5
codes of the end that way, it is the least of 1/16, 1/8 and 3/16 in the other direction that keeps
the distance. The second measurement runs at a new trim code, against which the running period can
be off by the ratio of the steps, so acq is held there at its mean over the last candidate cycles,
which keeps the sweep within one ACQ step of its offset. Two candidate codes are weighed a cycle.

The phase error is PHE = R_R − R_V − Δt_r/T_V in DCO periods, Q8.8, unwrapped to within half a
period of its last value and clamped at ±128 periods. The unwrap uses the fraction alone: the
measured fraction and the previous PHE decide whether the whole periods move up or down by one, so no
adder spans the word. A realignment sets R_R to the measured DCO phase plus half a TDC step, so that
the loop settles on a tap boundary. Δt_r/T_V is the edge tap times 2^16/T_V, held in 14 bits. Until
TRIM has measured T_V, 2^16/T_V comes from each completed block of 8 high and 8 low times (T_V of 8
steps or more); TRIM's held value is 2^21·FCW/increment over the swept block's sum, the period at
FCW, and GAIN and TRK use it. The lock thresholds of one, three and four steps are the top bits of
that reciprocal.

The tracking filter has four IIR stages y += λ(x − y), a proportional path α_T·regT and an integral
ρ_T·regT. FILT accepts α_T = 3/32, ρ_T = 2^-10 to 2^-14 and λ = 3/4 or 1, so the datapath is built for
those: each stage's new value is a sum of the registered states and x (16y2' = 4y2 + 3y1 + 9x, and
y3', y4' from 16y2' in carry-save form), truncated once to 20 fractional bits, and λ = 1 passes x to
every stage. The regT product reads the registered last stage, limited to ±16 periods and taken at
2^-10 of a period, a pipeline cut that halves the path, so a trk code is registered on the second
ckr edge after its window. The code adds the proportional path to the integral before this cycle's
integral step, which is under a hundredth of it. The fraction below a whole code is kept and added
on the next cycle (a first-order sigma-delta at reference rate), so trk averages to the loop's
value and its error is shaped up in frequency; a code clamped at 0 or 63, a load and a reset return
the fraction to one half, so a whole preset holds a steady code.

## Shared divider

Calibration's arithmetic runs on one restoring divider of two quotient bits a cycle
(rtl/divider_unit.sv). Jobs queue by priority; each takes its rounds plus one cycle, and one whose
operand is another's result starts the cycle after it.

| Job | Quotient | Rounds | Queued |
|---|---|---|---|
| sum high: 64·819200 / increment | upper bound on the block sum, and τ | 8 | TRIM entry |
| sum low: ⌈655360 / increment⌉ | lower bound on the block sum | 5 | TRIM entry |
| swept: 2^21·offset / increment | the held period's share from the swept one | 8 | TRIM entry |
| tau: 100·sum high / (64·sum) | τ in ps for the second measurement | 4 | τ out of range |
| held: (2^21 ∓ swept) / sum | 2^25 / 256·T_V at FCW | 7 | τ in range |
| step: C(ρ_T) / 256·T_V | the FCW step that the blank covers | 4 | held, FILT change |
| preset: 128·\|W16 + W48\| / D | the trk preset in 1/8 code | 5 | second GAIN fit |
| regT: 21626880 / D | regT in Q12.4 | 8 | second GAIN fit |
| bound: 129024 / regT | half the TRK range in 1/256 of FCW | 6 | regT |
| ratio: 2048·E / D | trk codes per acq code in Q6.6 | 6 | GAIN end |
| regA: 2162688 / E | regA in Q8.8, a loop gain of 0.2 | 8 | GAIN end |
| period: 2^20 / block sum | the running 2^16 / T_V | 7 | each block in PVT and ACQ |

## Tracking

When trk leaves 8 to 55, acq steps one code towards the middle and the integral and trk shift by the
ACQ-to-TRK ratio measured in GAIN, in the same cycle. With acq at an end, the move to the next PVT
band is a declared relock: lock is cleared and the sequence runs ACQ and GAIN in the new band. trk at
0 or 63 for 4 cycles, or an 8-cycle count more than 2 from 8·FCW, sends the loop back to ACQ.

An FCW write within the step that TRK accepts is followed in TRK with loss of lock blanked (below);
a larger change restarts at PVT and clears lock on the ref_b edge of the write, because the ckr
domain takes the new word a few cycles later. The sequencer acts on an FCW change a cycle after it
arrives, while the reference accumulator takes the new word at once.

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
reg_rdata is a combinational read. One rule holds in every register: a write with a bit set outside
the register's fields, or with a field out of its range, is refused whole and sets fcw_err. Fields
cross into the ckr domain as one word behind a request and acknowledge handshake, and are sent again
whenever the ckr domain leaves reset. Status and codes cross back through synchronisers, a word being
taken only when two successive samples agree. The register block leaves reset on the second rising
edge of ref_b after rst_n rises, and a write sampled on that edge or before it is ignored, without
fcw_err.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] en, [1] pd, [2] gate, [4:3] post_sel (0 ÷1, 1 ÷2, 2 ÷4; 3 refused), [5] trim_auto, [6] gain_auto, [7] restart (write 1, reads 0); [15:8] must be 0 | 0x65 |
| 1 | FCW | [11:0] Q4.8, 0x900 to 0xC00 | 0xC00 |
| 2 | REGA | [15:0] ACQ codes per DCO period, Q8.8, 0x200 to 0x1800 (2 to 24); refused while gain_auto is set | 8.0 |
| 3 | REGT | [15:0] TRK codes per DCO period, Q12.4, 0x341 to 0xF4DE (52 to 3918); refused while gain_auto is set | 300.0 |
| 4 | FILT | [3:0] α_T·32, 3 only; [7:4] −log2 ρ_T, 10 to 14; [9:8] 4λ − 1, 2 or 3 | 3, 10, 2 |
| 5 | TRIM | [1:0] va, [3:2] cs | 2, 2 |
| 6 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] ref_lost, [4] fcw_err, [10:8] state; a write may set only [4:1] | 0 |
| 7 | CODES | [4:0] pvt, [9:5] acq, [15:10] trk, read only | |

lol, cal_fail, ref_lost and fcw_err are sticky and cleared by writing 1. While gain_auto is set,
calibration writes every regA and regT it measures into REGA and REGT, and while trim_auto is set,
the trim it chooses into TRIM, so the registers read the values in use. ACQ starts on the nominal
regA until a calibration has measured one, whatever was written while gain_auto was clear. REGA's
range keeps regA·K_acq under 1, where the ACQ loop with its two cycles of delay is stable, at the
largest ACQ gain of every corner (0.0405 periods a cycle a code); REGT's holds every gain that GAIN
accepts. CTRL.pd stops the DCO, holds the dividers in reset and gates the TDC.

cal_fail is set, with the codes held, when pvt would move beyond 0 or 31, when ACQ has not settled
within 128 cycles of its last start (a reference gap starts it again), when TRIM finds no trim code
that gives τ in range or measures T_V under about 8.3 steps, or when the fitted TRK gain lies outside
12.75 to 960 kHz a code (a quarter of the least schematic K_TRK to four times the largest). A line
so slow that T_V at the reset trim is under 8 steps is not always caught: the PVT search and ACQ
misread the phase, and in the loop model with every trim step at twice its typical value it
can stay in ACQ with neither cal_fail nor lock, or reach TRIM and set cal_fail, as small differences
in the DCO and TDC tables decide. At ss_1v14_125c the reset trim gives 9.9 steps at 600 MHz (the
schematic corner table in tests/cases, from the tdc bench).

## FILT settings and FCW steps

FILT accepts only the settings that meet every loop row of the specification in the linear model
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

d ≤ min(⌊129024 / regT⌋, ⌊C(r) / tv256⌋, 55),

with regT in Q12.4 and tv256 the swept T_V in 1/256 TDC step, within 2 % of the held one, evaluated
on the shared divider once regT and T_V are known. C(r) is the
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

These figures come from the cases largest_step_* of `tests/logic/test_fcw_step.py` in an earlier
form, with the DCO gains set before the start, so that GAIN moved regT with them, run on the earlier
datapath with this blank and limit patched in. Each step went down, settled for 6 µs
and came back, with lock held and no lol. The cases now move the TRK gain to 0.75 and 1.25 of the
table after lock, about the codes in use so that the frequency does not jump, which is a loop-gain
error that GAIN did not see, and they hold lock at every corner on the logic as built.
