# Planted fault failures

One of the circuit faults must move a row of the model. It is planted in dco_core, whose tables the model reads, and each candidate slip is simulated at ss_1v14_125c before it is planted, because the jitter row holds at that corner only. The figures below are schematic and come from the model bench (`signoff sim signoff/adpll.toml model --corner ss_1v14_125c`) and the dco bench at the same corner, on revision 33b308a, clean and with the slip applied to cells/dco_core.sch. The clean run repeated the figures of the last CI pass exactly.

## Ring devices at minimum length

The first candidate drew the 32 ring devices (the main and cross-coupled inverters) at 0.13 µm in place of 0.26 µm. It left every row of the model met at the slow corner, the jitter row by 0.5 ps.

| Figure at ss_1v14_125c | Clean | Ring at 0.13 µm |
|---|---|---|
| jitter_ps (row, at most 15) | 10.60 | 14.47 |
| jitter_quantisation_ps | 8.55 | 13.48 |
| jitter_dco_white_ps | 4.20 | 4.99 |
| jitter_dco_flicker_ps | 3.98 | 7.20 |
| jitter_dco_in_total_ps | 5.23 | 8.12 |
| dco_l_1mhz_dbc | −101.16 | −96.80 |
| dco_white_jitter_fs | 274.6 | 331.3 |
| dco_flicker_h | 3.32e-10 | 1.02e-9 |
| lock_time_us (row, at most 5) | 4.49 | 4.65 |
| bandwidth_mhz (row, 0.5 to 2) | 1.436 | 1.275 |
| peaking_db (row, at most 1.5) | 0.566 | 0.587 |
| dco fmin_mhz, fmax_mhz | 184.7, 786.5 | 286.5, 1466.7 |
| dco band_overlap_pct | 30.6 | 29.8 |
| dco trk_step_khz | 278.4 | 204.4 |
| dco power_mw near 600 MHz | 1.69 | 2.39 |

The short ring is noisier, but the loop removes most of it. The main inverters carry most of the flicker (82 to 89 %), and at half their gate area the flicker level rose 3.1 times and L(1 MHz) rose by 4.4 dB. The loop high-passes the DCO, and the DCO's coherent part of the jitter rose only from 5.23 to 8.12 ps. The quantisation part rose from 8.55 to 13.48 ps although the TRK step fell, to 185 kHz a code against 239 kHz (mean slope in the model's table). The step is not the cause, since the clean table with its TRK steps scaled by 0.774 gave 7.46 ps of quantisation in an ad hoc run of the jitter case (last section). The quantisation part depends on where 600 MHz falls between two trk codes, and the larger DCO noise of the short ring dithers the code, so that the total stays between 13.6 and 14.5 ps at the four positions tried (table below). The ring's length sets only the DCO part, which is too small to carry the row past 15 ps.

The slip is caught, but at the fast corner and not on the jitter row. At ff_1v26_m40c the short ring runs from 705.5 MHz to 3.04 GHz, so the dco bench misses dco_fmin (at most 450 MHz). The model bench there locks at none of the 25 FCW codes, because the lowest band starts above the 600 MHz of FCW 12. It stops with no lock time and no transfer, so lock_time, bandwidth and peaking are not measured at that corner.

## TRK unit at twice its width

The slip that replaced it draws both cap_cmim of every TRK unit 2.28 µm wide in place of 1.14 µm. The dco bench gave a TRK step of 630.2 kHz (278.4 kHz clean) with fmin, fmax and band_overlap met (180.5 MHz, 746.8 MHz and 46.6 %). The model bench gave 32.54 ps of jitter, 31.77 ps of it quantisation, and a lock time of 5.55 µs at FCW 0xBEE. The bandwidth (1.338 MHz) and the peaking (0.721 dB) stayed met, because GAIN scales regT to the measured step. The trk code is still rounded to whole codes, and a code held for one reference cycle now moves the phase by 18.8 ps (8.0 ps clean). One TDC step of phase error (104.7 ps) gives 0.52 of a code on the proportional path (1.23 clean), so the code cannot follow the TDC and the loop settles into a wider limit cycle. The clean table with its TRK steps scaled by 2.26 gave 25.21 ps of quantisation in the same kind of ad hoc run, so the step accounts for most of the rise. The DCO noise itself did not change (L(1 MHz) −101.28 dBc/Hz).

## Position of the target between trk codes

The jitter case was run again on each bench's table with every trk code moved by a fraction of a step, with the DCO noise levels of that bench run. These are ad hoc model runs of `model/jitter_case.py` (fixed seed, the ideal period for the noise), and the column at 0 for the clean table repeats the bench within 0.1 ps. Figures are the jitter and, in parentheses, its quantisation part, in ps.

| Table | 0 | 0.25 step | 0.5 step | 0.75 step |
|---|---|---|---|---|
| Clean | 10.68 (8.55) | 12.85 (16.93) | 18.95 (18.78) | 18.46 (12.10) |
| Ring at 0.13 µm | 14.47 (13.48), bench | 14.44 (7.38) | 14.02 (15.09) | 13.58 (14.26) |
| TRK unit at twice its width | 32.54 (31.77), bench | 31.88 (23.98) | 20.60 (23.27) | 20.56 (21.48) |

The TRK fault misses the row at all four positions. The clean design misses it at two of them. Half a TRK step is about 120 kHz, which the ring moves for about 0.1 mV of supply, so the 10.60 ps of the bench is one point of a range that reaches 19 ps. The first-order ΣΔ on the trk fraction, held in reserve for this case in the jitter budget of the architecture (litetdcpll architecture, Jitter and power budgets), is not built.

## TRK unit fault after the sigma-delta

The jitter's dependence on the trk position was removed by carrying the fraction below a trk code to
the next cycle in the tracking filter (doc/failures/rtl.md). With that filter, an ad hoc model run
of the jitter case at ss_1v14_125c on the re-placed DCO's table with its TRK steps scaled 2.26 times
about trk 32 gave 13.52 ps (200 µs span, DCO noise on), under the 15 ps row, where the clean table
gave 11.34 ps; scaled 4.6 times, as a unit drawn at twice its side in both directions would give,
the model did not lock within 10 µs of the release, so the model bench would end without a lock time
rather than fail a row. The TRK unit patch was therefore not kept as a fault, and the fault that moves
a row of the model stays in signoff/pending.

## TDC line slips

A slip in tdc_line cannot carry the model's jitter past 15 ps while the model still locks. The model
bench takes the line step of each of the 16 trim codes from the trim decks (the line alone, 12 taps),
and the sequencer's TRIM state then keeps a code only if the period it measures puts the step between
100 and 125 ps. Otherwise TRIM ends in FAIL and the loop never locks, and if no code of the table lies
in that range the bench stops at its own trim choice before the loop model runs. The clean line at
ss_1v14_125c is trimmed to cs=3, va=0 at 104.7 ps, so a slip that leaves the model locked can raise
its step by 19 % at most.

The jitter case was run on the committed ss table in ad hoc model runs (a driver of model/jitter_case.py,
not committed, seed 1, σ_w 275 fs, h 3.32 × 10⁻¹⁰): clean, with the TDC codes of the slip's tdc bench run below, and
with every code set to its tt step in the sequencer's table times a factor that puts cs=2, va=2 at the
step given, which TRIM then keeps without a search.

| TDC table | Step in the model (code) | jitter_ps | jitter_quantisation_ps |
|---|---|---|---|
| Clean | 104.70 ps (cs=3, va=0) | 12.32 | 12.68 |
| va1 load 1.61 × 1.14 µm | 121.47 ps (cs=1, va=0) | 12.85 | 13.78 |
| Scaled | 104.7 ps (cs=2, va=2) | 11.28 | 11.33 |
| Scaled | 121.7 ps | 12.73 | 11.29 |
| Scaled | 124.0 ps | 13.42 | 12.45 |
| Scaled | 125.0 ps | 13.37 | 9.66 |

The clean run gave 12.32 ps where the model bench gave 12.86 ps (12.05 ps of quantisation) on its own
table in the CI pass of revision 5cf8f22. At the top of the range the jitter is about 9 % over the
clean figure, and the quantisation part does not follow the step closely.

Two slips were simulated with the tdc bench (`signoff sim signoff/adpll.toml tdc --corner
ss_1v14_125c`, schematic, revision c4b4dbe with the slip applied to cells/tdc_line.sch). The model
bench was not run for either.

The first drew the va1 load of every stage 1.61 µm by 1.14 µm, one side left at the va0 size. The
bench kept cs=2, va=0 at a line step of 113.85 ps (114.05 ps in the committed table), and its step_ps
fell to 118.33 ps from 120.74 ps. Untrimmed, cs=2, va=2 fell from 167.96 to 151.23 ps. TRIM, scaling
the 151 ps that it measures there by its tt ratios, picks cs=1, va=0, which the slip leaves at
121.47 ps. This is inside a narrow window: below about 148 ps at cs=2, va=2 it would pick cs=3, va=1,
which the slip leaves at 128 ps, and then fail. The jitter row stays met (12.85 ps, table above).

The second drew the line's inverters (MP_k, MN_k) at 0.26 µm. The line steps rose to 174.5 to
347.3 ps (1.52 to 1.67 times the clean ones), no code fell in range, and the tdc bench stopped with
"no trim code gives a step in range". The model bench makes the same choice on the same decks, so it
would stop without a lock time or a jitter figure.

## DCO slips after the sigma-delta

No slip of dco_core was found that carries the model's jitter to 17 ps with the loop still locked, so
no DCO fault that moves a row of the model is planted. Three slips were simulated with the model bench
(`signoff sim signoff/adpll.toml model --corner ss_1v14_125c`, schematic, revision 49a773d with the
slip applied to cells/dco_core.sch). The clean figures are those of the CI pass of revision 5cf8f22,
whose circuits, logic and model are the same as at 49a773d.

| Figure at ss_1v14_125c | Clean | Main inverters 8 µm / 5 µm at 0.13 µm | TRK unit at 1.95 µm |
|---|---|---|---|
| jitter_ps (row, at most 15) | 12.86 | not measured | 12.08 |
| jitter_quantisation_ps | 12.05 | not measured | 11.28 |
| jitter_dco_white_ps | 3.13 | not measured | 2.89 |
| jitter_dco_flicker_ps | 5.06 | not measured | 4.18 |
| jitter_dco_in_total_ps | 6.79 | not measured | 5.50 |
| jitter_rest_in_total_ps | 10.92 | not measured | 10.76 |
| dco_flicker_h | 3.55e-10 | 1.50e-9 (replayed) | 3.34e-10 |
| dco_white_jitter_fs | 287 | 373 (replayed) | 281 |
| dco_l_1mhz_dbc | −100.86 | −95.19 (replayed) | −101.11 |
| flicker share of the main inverters | 88.5 % | 96.6 % (replayed) | 88.8 % |
| lock_time_us (row, at most 5) | 4.67 | FCW 12 ends in FAIL | 4.61 |
| bandwidth_mhz | 1.264 | not measured | 1.347 |
| peaking_db | 0.623 | not measured | 0.503 |
| Ring span in the bench's table | 184.7 to 785.5 MHz | 167.1 to 1088.0 MHz | 176.8 to 714.8 MHz |
| TRK step in the 600 MHz band | 245 kHz | 326 kHz | 800 kHz |

The clean column of the last two rows comes from the committed ss table of the model cases (made
from dco and tdc bench runs), not from a model bench run. The TRK step is the mean over the 64 codes
of the band that holds 600 MHz.

The first slip drew the 16 main inverters at 0.13 µm with half their width, a quarter of the gate
area at the same W/L. It raised the flicker level 4.2 times and L(1 MHz) by 5.7 dB. The 24 other
codes of the lock case locked in 3.69 to 4.59 µs, but at FCW 12 TRIM failed and the sequencer ended
in FAIL with the line at 167.96 ps (cs=2, va=2 untrimmed). The transfer case at FCW 12 left TRK for
FAIL as well, and the jitter case found no lock within 10 µs, so the bench stopped before it printed
the DCO noise. The noise figures marked as replayed were computed afterwards from that run's own
noise outputs by the bench's noise code, with no deck simulated again. Why this table makes TRIM
fail at FCW 12 was not found.

The second slip drew both cap_cmim of every TRK unit 1.95 µm square, the ACQ unit's size, in place of
1.14 µm. The TRK step rose 3.3 times, and the transfer case locked at pvt 29, acq 31. The jitter
stayed met at 12.08 ps, so with the tracking filter's sigma-delta the TRK step no longer sets the
quantisation part. The transfer case flagged a loss of lock during the modulation but stayed in TRK.

A third slip drew the main inverters at 0.13 µm with a third of their width (5.3 µm and 3.3 µm). Its
model bench was stopped after 14 minutes, because the DCO calibration deck with every code at 0 had
not ended (the deck with every code at 1 took under a minute, and its wave gives 842 MHz). It gave
no figures, and why that deck did not end was not found.

Two ad hoc runs of the jitter case (the same ad hoc driver, committed ss table, seed 1, σ_w
400 fs) show how much DCO noise the row would need. They gave 15.72 ps at h = 2.13 × 10⁻⁹ (6 times
the clean level) and 16.84 ps at h = 3.20 × 10⁻⁹ (9 times), with 10.4 to 10.9 ps outside the DCO.
The first slip gave 4.6 times the main inverters' flicker for a quarter of their gate area, so 17 ps
would need about a tenth of it. At 0.13 µm that is a fifth of the clean width, which was not
simulated and would leave the ring far weaker than the third slip's.
