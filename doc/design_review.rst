Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the
specification added the cases R1 to R6. A review of the first loop as built added L1 to L13, and a
second review of the plan for the later stages added DR14 to DR18. Each finding below gives the failing case, its severity, the
fix as built (or the reason there is none yet) and the test or run that covers it. Where that test
belongs to a later stage, the row of ``signoff/pending`` that holds it is named.

Of the second reading's cases, R5 was confirmed by simulation (the behavioural loop and the settling
run at tt both needed over 210 cycles after the FCW step), and R6 by the decode unit test, in which
4 of 64 phases at FCW 9 show neither two rising nor two falling edges. R1 to R4 were checked by
reading the plan only, since the parts they concern are not built or the jitter model does not exist
yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - TRK entered at trk 32 inherits up to one ACQ step of frequency error, and the slow pole of the
       tracking loop keeps the phase error above one step for 100 to 160 cycles, so lock takes 5.3
       to 6 µs.
     - blocks lock_time
     - GAIN measures the open-loop frequency at trk 48 and 16 and presets trk and the integral to
       the code that cancels the measured error (mean of the two estimates).
     - logic bench ``dr1_acq_residual_of_one_step``; model bench ``lock_time`` (3.91, 4.67 and 4.75 µs at
       tt, ss, ff in the passes of revisions 5cf8f22 and 2c36bcf)
   * - DR2
     - Taken as the −3 dB point, α·f_ref/2π = 1 MHz gives 1.76 MHz with four IIR stages and one
       cycle of latency, over 2 MHz at +20 % gain.
     - blocks bandwidth
     - α_T = 3/32, ρ_T = 1/1024, λ = 3/4 as built, with exactly one reference cycle from the TDC
       window to the trk code.
     - ``tests/rtl`` filter case; logic bench ``dr2_dco_gains_low`` and ``_high`` (lock at 0.75 and
       1.25 of the table gains); model bench ``bandwidth`` and ``peaking`` (1.26 to 1.39 MHz, 0.48 to
       0.62 dB in the passes of revisions 5cf8f22 and 2c36bcf)
   * - DR3
     - The jitter budget used the wrong noise bandwidth and understated the TRK step term.
     - costs margin
     - Budget recomputed in the plan. The model with DCO noise from impulse sensitivity and .noise
       gave 7.83 ps at ss_1v14_125c in the pass that landed the whole logic. On later tables the jitter
       came to depend on where 600 MHz falls between trk codes (up to 19 ps), and the tracking filter
       now carries the fraction below a code to the next cycle (a first-order ΣΔ at reference rate):
       10.99 ps in the pass of revision b7b123a. On the tables of the pulled-down PVT plates it gave
       12.86 ps, quantisation 12.05 ps with the noise off, in the passes of revisions 5cf8f22 and 2c36bcf.
     - model bench ``jitter`` at ss_1v14_125c
   * - DR4
     - Fast VPA bits sampled on ckr and read on the same edge give the previous cycle's count.
     - blocks PVT and start-up
     - ``ref_buf`` makes cks at the first falling ckv after smp, and ckr one DCO period later. The
       fast bits are sampled on cks.
     - dividers bench (retimer timing), transistor loop run (count errors)
   * - DR5
     - The copy-selection rule for the upper VPA bits left four fast counts without a valid copy.
     - costs PVT margin
     - Falling copy for vpa_q 2 to 5, rising copy for 6, 7, 0 and 1.
     - ``tests/rtl`` VPA case over every phase; logic bench ``dr5_top_frequency_all_phases``; flow
       slack pending (``adpll:spec:setup_slack``)
   * - DR6
     - A large frequency error at ACQ entry aliases through the PHE unwrap and locks at FCW ± 1.
     - blocks lock
     - ACQ begins with a frequency loop on 8-cycle counts and hands over to the phase loop within
       ±2 counts of 8·FCW; saturation moves pvt; 128 cycles without settling set cal_fail.
     - logic bench ``calibration_dco_out_of_reach`` (cal_fail) and ``dr6_dr7_band_edge_*``
   * - DR7
     - Bands overlapping 10 % and 4-cycle counts let the search pick a band that misses the target.
     - blocks lock at band edges
     - Bands overlap by design (figure on the dco bench); the search compares against the target
       plus half a band step, with 8-cycle counts in its last two trials.
     - dco bench ``band_overlap``; logic bench ``dr6_dr7_band_edge_*``
   * - DR8
     - TRIM before ACQ takes τ from a frequency still 4 % off.
     - costs margin
     - TRIM runs after ACQ, against the frequency actually held.
     - logic bench ``dr8_trim_*`` (the right code at either end of the trim range)
   * - DR9
     - ρ_T·PHE truncates to zero and leaves a standing error of 2 to 3 steps.
     - blocks lock
     - The filter carries 12 more fractional bits with rounding, and regT is applied before the
       result is rounded to trk.
     - ``tests/rtl`` adpll_ctrl case (standing error after an FCW step, trk against a real-valued
       filter); logic bench ``fcw_step_inside_trk_range``
   * - DR10
     - The loop bench's own FCW step sets the sticky lol.
     - minor
     - lol is armed only once locked and blanked for 128 cycles after an FCW change.
     - logic bench ``fcw_step_inside_trk_range`` (no lol)
   * - DR11
     - A minimum cap_cmim with its switch steps 2 fF, forcing 6 pF of ring capacitance for a 200 kHz
       TRK step.
     - costs power
     - TRK unit of two minimum cap_cmim in series.
     - dco bench ``trk_step_khz``
   * - DR12
     - A 36τ window, a full-size replica and a SAFF bank with equal current in both modes give a
       gating ratio near 0.43.
     - blocks tdc_gating
     - 30-stage line and window, scaled-down replica, small SAFFs.
     - tdc bench ``gating_ratio``
   * - DR13
     - Code-density DNL costs about 20 CPU-minutes a sample.
     - costs CI time
     - Not built: the crossing-time DNL bench comes with the corners.
     - pending ``tdc_dnl``

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At integer FCW an R_R realigned to the measured tap leaves PHE at zero anywhere inside one TDC
       step, so the loop is open over a 125 ps dead zone and the jitter approaches 36 ps rms.
     - blocks jitter
     - Realignment adds half a TDC step (0.5/T_V of a period) to R_R, so lock sits on a tap
       boundary and the quantiser always sees a sign.
     - ``tests/rtl`` realignment case; settling run; logic bench ``r1_no_dead_zone``; the quantised
       model bench ``jitter`` (12.86 ps at ss in the passes of revisions 5cf8f22 and 2c36bcf)
   * - R2
     - After a reference stop and a supply drop the loop can lock at FCW − 1 (550 MHz) and report
       lock, since the PHE unwrap discards the missing cycle.
     - blocks correct frequency
     - On return the first 8-cycle count is compared with 8·FCW: within ±2 counts R_R is realigned
       with the half step and TRK resumes, otherwise ACQ restarts with its frequency loop. The same
       check runs every 8 cycles in TRK.
     - logic bench ``reference_stop_without_drift`` and ``reference_stop_with_drift`` (8 % drift
       during a 2 µs stop: no false lock, relock at the target)
   * - R3
     - A drift of about 1 % uses up the TRK range and sends the loop back through ACQ, TRIM and GAIN.
     - blocks lock hold
     - When trk leaves 8 to 55, acq steps one code towards the middle and trk and the integral shift
       by the ACQ-to-TRK ratio that GAIN measured, in the same cycle.
     - logic bench ``drift_within_band`` (1 % in 40 µs, lock holds)
   * - R4
     - Lock stays high when the DCO is disabled or the sequencer leaves TRK.
     - blocks lock output
     - The lock output rises through a ckv8 synchroniser and falls at once: from CTRL.en and
       CTRL.pd on their write edge, from the ckr domain when the sequencer leaves TRK, from an FCW
       write beyond half the TRK range, and from the watchdog.
     - logic bench ``dco_disabled_in_lock``, ``fcw_rewritten_9_to_12``
   * - R5
     - A loop run of 130 cycles ends with the phase error still near three TDC steps, yet meets the
       wander limit.
     - hides a failure
     - The settling run lasts 330 cycles, and the loop bench prints the largest phase error of its
       last ten cycles, held below one TDC step by the project's row ``loop_settled``.
     - loop bench ``loop_settled``
   * - R6
     - At FCW 9 only one edge of each kind fits in the line, and a T_V taken as twice a half period
       accepts a 92 ps step.
     - costs step margin
     - T_V is the mean high time plus the mean low time, each from the two newest edges of a window,
       so a duty cycle away from one half cannot bias it and an edge of each kind always fits. Two
       like edges did not fit at FCW 9 with the untrimmed ff step (doc/failures/rtl.md). TRIM
       sweeps the phase through a period and checks the step again at the chosen code.
     - ``tests/rtl`` decode and period-average cases; logic bench ``r6_fcw_9`` and cold starts at
       FCW 9

Findings of the second review of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - Re-centring across a PVT band inside TRK must land within 5 to 9 % of a band step, which no
       state measures.
     - blocks the drift case
     - GAIN adds an open-loop point at acq ± 1 for the ACQ-to-TRK ratio, and a move to the next band
       is a declared relock: lock cleared, ACQ in the new band, GAIN, TRK.
     - logic bench ``drift_across_band`` (5 % in 60 µs, exactly one relock). The first run of this
       case relocked twice, from a stale trk on the first TRK cycle (doc/failures/rtl.md).
   * - DR15
     - After a reference stop with drift, the frozen ckr-domain lock detector raises lock before the
       count check can fail.
     - blocks the stopped-reference case
     - The ckv8 watchdog clears the lock output and, asynchronously, the ckr-domain lock detector;
       lock returns only 16 cycles after a passed count check.
     - logic bench ``reference_stop_with_drift`` (no lock while the DCO is off the target);
       ``tests/rtl`` adpll_ctrl case (lock back 37 cycles after the return)
   * - DR16
     - Shortly after an FCW step PHE is mostly the imposed reference ramp, so model_match and the
       correction row can pass with a DCO that ignores trk.
     - blocks model_match
     - The correction row judges the DCO's own frequency change (L1), and model_match compares the
       DCO's output phase after the step (L13).
     - loop bench ``transistor_correction``, ``model_match`` (L13)
   * - DR17
     - Once dco_core is drawn, a fault planted in its schematic no longer reaches the benches.
     - blocks CI from the layout stage
     - Not built: faults on dco_core will patch the layout script with the schematic once it is drawn;
       until then the ACQ fault patches the schematic.
     - fault ``acq_msb_unit`` (schematic); pending ``fault_cap_off_switch``
   * - DR18
     - TRIM's sweep holds the DCO off the target, so τ reads high, ACQ lags the ramp and acq leaves
       TRIM off its settled code.
     - costs margin
     - The sweep runs away from the nearer acq end, 4 samples are dropped, τ is taken against
       FCW ± 1/16 and T_V is corrected to FCW, and acq returns to its settled code.
     - logic bench ``dr18_*`` (settled acq near each end, FCW 9)

Findings of the review of the first loop
----------------------------------------

Figures are from the schematic. Where a fix is not built yet, the row of ``signoff/pending`` that
holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After an FCW step the reference phase ramps whatever the DCO does, so trk rises through the
       proportional path even with the TRK bank cut or reversed, and a row on the trk rise cannot
       fail.
     - hides a failure
     - The FCW steps down from 12 after three locked cycles, by 1/8 or by the largest step within
       80 % of half the TRK range where that is less, since the logic restarts at PVT beyond half
       the range (1/16 had moved trk too little at ss to outweigh the ring's slow drift). The row divides the DCO's
       frequency change, from its ring taps over the last two reference cycles against the locked
       cycles, by the time-weighted trk change, and holds it within a factor of two of the TRK gain
       of the corner's code table. A cut bank gives about zero and a reversed one a negative ratio.
     - loop bench ``transistor_correction`` (ratio 0.961, 0.760 and 0.979 at tt, ss, ff)
   * - L2
     - The trk preset came from a table on ideal supplies, so in the loop PHE stood near 1.5 steps
       and trk climbed during the locked cycles.
     - hides a failure
     - The bench first runs the transistor deck itself for 70 ns with regT at zero, so trk holds its
       table preset, and shifts the preset by the offset of the DCO's frequency from the table. A
       reduced deck of the DCO on kit drivers was 1.2 MHz off the loop at ss (doc/failures/loop.md).
       The shift uses the table's TRK gain, and in place the ring moves 11 to 13 % more or less per
       code, so the preset can land a code off: at tt the locked cycles ran 210 kHz fast.
     - loop bench ``transistor_locked_phase`` (0.250, 0.159 and 0.032 steps at tt, ss, ff); PHE
       over the locked cycles 0.46 steps at every corner
   * - L3
     - Wander and spur used six reference edges, and the spur was mostly the trk climb of L2.
     - hides a failure
     - Both are taken over every locked cycle, four at ckr 2 to 6, named in the rows' text.
     - loop bench ``transistor_wander``, ``ref_spur``
   * - L4
     - The period average runs on in lock and settles on the static-phase value, which moves the
       detector's zero by 0.3 to 0.5 step.
     - costs jitter
     - TRK holds the T_V that TRIM measured over a whole phase sweep, corrected to FCW; the running
       average serves only ACQ and GAIN.
     - logic bench cold starts (lock from TRIM's T_V); the settling run presets T_V from the TDC
       bench's step
   * - L5
     - No realignment on reference return.
     - blocks the stopped-reference case
     - On a passed count check after the return, R_R is realigned with the half step before TRK
       resumes.
     - logic bench ``reference_stop_without_drift`` (no phase slip, lock back after the check)
   * - L6
     - tdc_span was arithmetic on the step, and window_ns was compared with nothing.
     - hides a failure
     - The span counts only the taps that hold fresh ckv when the line stops, from the entry,
       hold and leg-off times measured on the circuit's nets in every ramp cycle, least over the
       cycles (doc/failures/tdc.md).
     - tdc bench ``tdc_span`` (9.74, 9.66 and 10.03 steps at tt, ss, ff)
   * - L7
     - The window replica did not track the line over trim and corner.
     - blocks the TDC at ff
     - Every replica stage is a copy of a line stage with its trims, with no fixed capacitor, and
       the margin comes from 32 stages.
     - tdc bench ``tdc_window_margin`` (least over the 16 codes 2.16, 2.05 and 2.34 steps beyond 30)
   * - L8
     - sclk could sample a moving line.
     - costs DNL
     - Each n-leg driver has its own pre-driver from en, and the sclk chain is slowed so that
       sclk follows the last leg off. sclk had come 87 ps before it at tt.
     - tdc bench ``tdc_sclk_margin`` (180, 323 and 102 ps at tt, ss, ff)
   * - L9
     - The gating ratio was taken at 612 MHz with the gated current of one ramp cycle.
     - misstates a row
     - ckv runs at exactly 600 MHz, and the gated charge is taken over four ramp cycles that step
       the phase through one DCO period. The ratio meets the specification but not the plan's 0.28.
     - tdc bench ``tdc_gating`` (0.3187 at tt)
   * - L10
     - The DCO top at the slow corner left no room for the extracted ring.
     - blocks the extracted DCO
     - Every ring node carries 15.75 fF for 105 µm through its bank row, and the ring was narrowed
       to 16/10 µm with the PVT bank re-centred: the top at ss is 786.5 MHz and the ff bottom
       442.4 MHz (doc/failures/dco.md). Band overlap fell to 31 %.
     - dco bench, ring bench (``dco_core.toml``)
   * - L11
     - The settling run replaces more blocks than the specification allows, with fixed delays in
       its ref_buf and vpa_div8 stand-ins.
     - misstates a run
     - The settling run starts in lock and takes a reference phase step of four TDC steps, so it
       settles in tens of cycles (36 reference cycles in all). Its stand-ins take the corner's
       delays from the in-place transistor deck: ref_in to ref_b, ckv to ckv8 and smp after the
       window (329 ps, 380 ps and 1.28 ns at ss against the 100 ps, 40 ps and 0.5 ns held before).
       Superseded by M10: the settling run now holds every block as transistors.
     - loop bench settling run (M10)
   * - L12
     - The transistor run took 13 reference cycles against ten, and CI took 77 minutes and 261
       CPU-minutes on a slower machine.
     - costs CI time
     - Ten cycles, KLU on the transient decks, the settling run from a phase step, trtol 7 on the
       transistor decks and the TDC trim deck one line a deck; times in doc/loop_bench.md.
     - ``.ci/run`` prints its own CPU time: 25.3 minutes and 134 CPU-minutes with the transistor
       decks at trtol 7 and the TDC trim deck one line a deck (210 CPU-minutes before)
   * - L13
     - model_match can pass without testing the loop.
     - blocks model_match
     - The loop bench runs the transistor run's FCW step in the model from the same presets and
       compares the DCO's output phase (ckv edges against the line through the locked cycles) at
       every reference edge after the step. The model's DCO runs at the transistors' frequency over
       the locked cycles, and starts at the sub-step phase whose PHE over those cycles matches the
       transistors' (five attempts in doc/failures/loop.md).
     - loop bench ``model_match`` (7.6, 6.0 and 9.9 % at tt, ss, ff against 20 %)

Findings of the review of the model stage
-----------------------------------------

A review of the logic as built at the model stage, tried away from the benches' grid and put through
the kit's synthesis, added M1 to M5 and M13; a reading of the plan's rules for them added DR22 to
DR26. Lock times are from the model closed around the logic on the committed corner tables, and
cell figures from ``make synth`` (Yosys on the kit's cells, OpenSTA with a wire-load estimate).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1, DR23
     - Cold starts at tt ended in cal_fail at FCW 0x910, 0x9F0, 0xAEC to 0xAF3, 0xB10 and 0xBF0
       (30 of 769 codes in the sweep): where FCW ± 1/16 is nearly whole, the DCO edge hardly moves
       through the window and TRIM reaches its limit. A plain 1/8 fallback still sweeps 32 cycles a
       period at 0x918.
     - blocks lock_time
     - The swept offset is 1/16 in the direction farther from a whole number; where acq lies within
       5 codes of that end, the other direction takes the least of 1/16, 1/8 and 3/16 that keeps
       the swept ratio 1/16 from a whole number. τ and T_V are taken against the offset held.
     - model bench ``lock_time`` over FCW 9, 10.5, 12, 16 codes of the classes where a rule changes
       and 6 drawn ones; ``make fcw-sweep`` (doc/fcw_sweep.md): 3 misses of 2,307 cold starts, two
       cal_fail at ss and one lock at 5.07 µs at ff, none in a class window (doc/failures/rtl.md)
   * - M2, DR22
     - Locked at 12 at ss (regT 208.5), an accepted step of −38/256 drove \|PHE\| to 22.7 steps,
       6.4 remained when the 128-cycle blank ended, and lol was set. A blank that ends at the
       first \|PHE\| under 4 steps ends before the excursion, and one that ends on a single reading
       under 4 steps was ended early by the reading's wobble in five of ten cases.
     - blocks lock
     - Loss of lock is blanked for 32 cycles and then until \|PHE\| is under 3 steps, for at most 256.
       The accepted step is the least of half the TRK range (⌊129024 / regT⌋ in 1/256 with regT in
       Q12.4), C(ρ_T) / 256 T_V from the linear model of the pipelined loop with a margin of 1.25,
       and 55/256 for the count check; a larger step restarts at PVT.
     - logic bench ``largest_step_*`` at every corner, at 0.75 and 1.25 of the TRK gain moved after
       lock, and at ρ_T 1/2048
   * - M3
     - Q10.6 held regT up to 1024 while GAIN accepted slopes down to regT 1200; at ff and FCW 9 a
       TRK gain of 0.8 of the table left REGT at 0xFFFF.
     - loses loop gain
     - REGT is Q12.4. GAIN accepts K_TRK from a quarter of the least schematic value (51 kHz) to four
       times the largest (240 kHz), regT 52 to 3922 codes a period, inside the format.
     - logic bench ``regt_ff_fcw_9_gains_low`` and ``_high``; the low case is a listed miss: GAIN's
       fits resolve the slope to about 10 % at 35 kHz a code, and regT came out 11.8 % low in the
       pass of revision 2c36bcf (19 % high on the tables before the PVT plates were pulled down)
   * - M4
     - At tt and FCW 10.5, relock after a 3 µs stop took up to 6.5 µs, and lock stayed high for
       0.86 to 1.02 µs after the last edge with the DCO up to 1.5 % off. The cause was regA: its
       product wrapped for slopes E under 792, so every later acquisition ran at a twentieth of its
       gain.
     - blocks relock
     - regA is a division on the shared divider. The watchdog watches a two-bit Gray count of ckr
       edges, sets ref_lost after 8 ckv8 cycles and is armed by its first change after reset.
     - logic bench ``reference_stop_*``: lock falls 0.15 to 0.19 µs after the last edge and rises
       0.66 to 3.33 µs after the return, for drifts of −8 to +8 % at four alignments
   * - M5, DR22
     - A REGA written with gain_auto clear stayed in use after a restart with gain_auto set; FILT
       took settings that lose lock or lock late; bits outside a field were taken in CTRL and
       STATUS.
     - breaks the loop
     - One rule in every register: a bit outside the fields or a field out of range refuses the
       write and sets fcw_err. FILT takes only α_T 3/32, ρ_T 2^-10 to 2^-14 and λ 3/4 or 1, the
       settings that meet every loop row in the linear model with margin at every corner over
       ±25 % gain; REGA and REGT are refused outside their ranges and while gain_auto is set, and
       calibration writes every gain it measures into them. ACQ takes the nominal regA until a
       calibration has measured one.
     - logic bench ``test_registers`` and ``random_register_sequences`` (64 seeded sequences with a
       reference model; sequences 14, 41 and 46, which write gains or a trim by hand, are listed
       misses of their lock check)
   * - M13, DR24, DR25, DR26
     - The logic computed 32 multipliers and a divider every cycle: 0.84 mm² of cells and −75 ns
       of ckr slack at the slow corner with the same synthesis script (0.52 mm² and −46 ns in the
       flow before this review).
     - blocks the flow
     - One shared divider of two quotient bits a cycle with each job's cycles counted (doc/logic.md);
       thresholds computed once for TRIM and lock; per-cycle checks as shifts and compares; the
       tracking path cut once before the regT product, its sums as carry-save trees; GAIN's weighted
       sums from two running sums; the REGA, REGT and trim read-back synchronisers and the period
       history removed.
     - ``make synth`` (flow/synth_results.md): 0.222 mm², −1.75 ns at the slow corner and +0.57 ns at
       the fast, after four attempts; the 0.15 mm² and the slow-corner slack are not met
   * - M15
     - Loop logic, Registers: cal_fail promised for any slow TDC line (with every trim step doubled
       the model loop can stay in ACQ); writes before reset ends lost unsaid.
     - document only
     - Both stated there
     - none; 9.9 steps at ss

Findings of the review of the loop and DCO benches
--------------------------------------------------

A review of the benches of the model stage added M6 to M12 and M14; a reading of the plan's rules for
the transistor run added DR19 to DR21. Figures are from the schematic, in the ``.ci/run`` pass named
in the README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M6
     - band_overlap took each band's top less the next band's bottom, so bands of (500, 540), (530,
       570), (500, 540) and (530, 570) MHz gave 25 %, as a rising table does, while the PVT
       bisection needs rising bands.
     - hides a failure
     - The overlap of neighbours is min(high) − max(low) over the lower band's span, and a band whose
       ends do not both lie above those of the band below counts as −100 %.
     - ``tests/test_dco.py`` (a backward band at the start and in the middle, a swallowed band);
       dco bench ``band_overlap``
   * - M7
     - The dco bench ran the DCO from ideal code sources and an ideal supply into one inverter on
       each output, while the loop's DCO ran −0.76, +0.70 and −1.57 MHz off that table at tt, ss and
       ff (17 TRK steps at ff), and the model's tables carried the error.
     - costs model accuracy
     - Causes found with scratch decks at tt (doc/failures/dco.md): the package's 0.5 Ω drops
       vdd_dco by 1.1 mV (−1.04 MHz), the bottom plates of off bank units float and keep their code
       history (up to 1.1 MHz), and the transistor deck's coarser time step reads 0.23 MHz slow; the
       next stages move 67 kHz. A table deck with the loop's loads, drivers, package and code history
       brought the offset to 2.2 to 2.5 TRK steps, but cost 1,583 s of CPU at tt against 192 s and was
       not kept. The floating PVT plates also relaxed over microseconds at 125 °C, which drifted the
       ring by 0.75 MHz over a transistor run at ss; each PVT plate now has a 0.15/1 µm pull-down
       gated by its bit. The loop bench presets trk from a run of the transistor deck in place, read
       from 50 ns, once the plates have settled; the offset there is 7.1, 1.4 and 14.3 TRK steps at tt,
       ss and ff, and trk over the settled cycles sat 1.48, 0.92 and 1.77 codes below the preset.
     - pending ``dco_table_loads``; loop bench ``dco_offset_khz`` and ``preset_error_codes``
   * - M8
     - At tt (pvt 18, acq 15) trk 32 to 37 stepped 107.8, 99.4, 108.0, 173.6 and 108.1 kHz: 1.6 LSB
       at the carry into bit 2, which the five-point table could not show; at FCW 10.5 the model
       error rose from 7.6 to 14.8 %.
     - costs model accuracy
     - The ring nodes load the frequency by 0.90 to 1.13 of their mean, and the pattern moves with
       the PVT code. Units are placed so that each bit's nodes weigh what its binary weight needs
       over 24 measured bands (bit 0 on p2, bit 1 on p1 and n1, bit 2 on p0, n0, n2 and n), in the
       TRK and ACQ banks alike; the ACQ unit stays at 6.0 fF. The dco bench sweeps all 64 TRK and 32 ACQ
       codes and the model takes every measured code (doc/failures/dco.md).
     - dco bench ``trk_step_spread`` (0.150, 0.186 and 0.136 LSB) and acq bench ``acq_step_least``
       (0.994, 1.502 and 0.652 MHz, the ACQ bank alone, so that its fault reruns 38 DCO runs a corner
       and not 162) at tt, ss, ff; fault ``acq_msb_unit`` caught by the latter
   * - M9
     - tdc_window_margin divided each code's window by the step of the line alone (2.4 fF on its
       first 12 taps), while in place the step is 2.0 to 4.2 % longer; and both decks measured first
       edges, which run up to 10 % slow while an open va switch drags its plate below ground.
     - hides a failure
     - The margin takes the step of the line as it sits in the tdc level and the steady window of
       every trim code, each measured after an unmeasured first edge (doc/failures/tdc.md).
     - tdc bench ``tdc_window_margin`` (1.13, 1.11 and 1.20 steps at tt, ss, ff)
   * - M10, DR19, DR20
     - The lock rows rested on a settling run of event stand-ins for the TDC, its edge blocks and
       ref_buf as well as the oscillator and dividers, which the specification does not allow.
     - blocks the lock rows
     - The settling run holds every block as transistors: released in lock from the preset, with the
       reference two TDC steps late from the fourth edge, S cycles to settle and ten settled cycles
       for the lock rows. The FCW step runs beside it on transistors, started in lock, for the
       correction and model_match, because a single run with the step after the settled cycles read
       the step's response on a line bent by the settling tail (model_error_pct 21.2 and 27.5 % at tt
       and ss; tried again with the plates pulled down, 31.5, 10.8 and 22.9 % at tt, ss and ff). The
       quarter-step rule is checked on the DCO's edges. loop_settled then failed at ss and ff because
       the ring drifted through the run, which the pull-downs on the PVT plates removed (M7); the
       wrapper shows the DCO its preset codes from the start, and the run in place is read once the
       plates have settled (doc/failures/loop.md).
     - loop bench ``lock_typical``, ``lock_corners``, ``loop_settled`` (0.514, 0.514 and 0.510
       steps) and ``model_match`` (16.5, 11.4 and 1.8 %) at tt, ss, ff with 12, 12 and 14 cycles to
       settle; ``settle_margin`` pending (−11, +2 and −1 cycles)
   * - M11
     - No circuit fault moved a row of the model.
     - leaves a gate untested
     - Both candidates were simulated at ss_1v14_125c (doc/failures/faults.md): ring devices at
       minimum length left the jitter at 14.47 ps (met), a TRK unit at twice its width raised it to
       32.54 ps. The same runs showed the clean jitter moving from 10.7 to 19.0 ps with the position
       of 600 MHz between trk codes, and the tracking filter now carries the fraction below a code to
       the next cycle (doc/failures/rtl.md). With that, a table with its TRK steps 2.26 times larger
       gave 13.5 ps in an ad hoc model run, under the row, so the TRK fault was not planted. Five
       more slips were simulated at ss (doc/failures/faults.md): the TDC step cannot pass 125 ps while
       TRIM accepts it, so no TDC slip carries the jitter past 13.4 ps; a TRK unit at 1.95 µm gave
       12.08 ps; the main ring inverters at a quarter of their gate area raised the flicker level 4.2
       times but made TRIM fail at FCW 12, so the bench printed no jitter. About ten times the clean
       flicker level would be needed.
     - pending ``fault_model_row`` (best figure 14.47 ps, ring devices at minimum length) and
       ``trim_fail_short_ring``
   * - M12
     - doc/plots/transistor_run.png showed an FCW step of 1/8 at tt where the pass that the README
       cited stepped 19/256.
     - misleads
     - ``make plots LABEL=...`` draws every plot from one signoff run folder and names it in each
       title.
     - doc/plots, drawn from the pass that the README cites
   * - M14, DR21
     - ``make loop`` on a fresh clone ended in make's Error 1 without the README saying why, and this
       review named met rows as pending.
     - misleads
     - The README says that ``make loop`` ends in an error while the power row has no figure. Each
       entry of this review names the pass of its figures. The CPU time of ``.ci/run`` is stated
       item by item in doc/loop_bench.md: 37.8 minutes and 220 CPU-minutes in the pass of revision
       2c36bcf, after one run in place, 12 settling cycles at tt and ss, the ACQ sweep in a bench of
       its own and fewer ngspice processes a bench.
     - README, doc/loop_bench.md

Findings of the review of the transistor settling run
-----------------------------------------------------

A review of the transistor runs and the DCO's code history, with checks run on clones, added N1 to
N5; the plan's own readings of the same faults are DR29, DR30, DR34 and DR40. Figures are from the
schematic. The loop figures come from ``signoff sim signoff/adpll.toml loop`` at each corner with the
cell as built and the code table before the package's 1 nH was added to it (2026-12-22), and the
table offset at ff_1v26_m40c from the ``.ci/run`` pass named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1, DR30
     - The bottom plate of an off ACQ or TRK unit floated and kept the level its node had when the
       switch opened. TRK codes stepped in one transient read up to 270 kHz (1.8 TRK steps) below
       fresh starts, with a step spread of 1.6 to 1.8 LSB against 0.15 from fresh starts, and in the
       loop the ring ran 70 to 106 kHz below its table once trk's top bit had toggled. The dco bench
       took its steps from fresh starts and could not see it.
     - serious: the TRK bank the loop uses is not the one measured
     - Every off ACQ and TRK plate has a minimum pmos to vss whose gate is NAND(bit, en). It is off
       while the unit is on and conducts only above about one threshold, so a plate left at vdd by its
       switch is pulled down to the same level from any history within a few ns, with no junction
       that the swing below vss could forward-bias. The PVT pull-downs are 0.15/0.7 µm, which bring a
       plate to its level within the sequencer's wait of about three reference cycles after a PVT
       move (doc/failures/dco.md). The dco bench steps trk 0 to 63 and back, and the acq bench acq 0
       to 31 and back, each code held one reference cycle on a ring settled for 200 ns first, and
       both hold the codes reached while running to fresh starts settled for 200 ns at both ends and
       both sides of the top carry. In the ``.ci/run`` pass of revision 9beb598 a running code read
       within 0.209, 0.196 and 0.138 TRK steps of its fresh start on the TRK bank and within 0.125,
       0.122 and 0.062 on the ACQ bank at tt, ss and ff, with a TRK step spread of 0.272, 0.220 and
       0.249 LSB.
     - dco bench ``running_fresh`` and ``trk_step_spread``, acq bench ``acq_running_fresh`` and
       ``acq_step_least``, at every corner; ``tests/test_dco.py`` and ``tests/test_acq.py`` (a table
       with a history offset fails the figure)
   * - N2, DR34
     - The loop's DCO sat 7.1, 1.4 and 14.3 TRK steps below its code table at tt, ss and ff.
     - costs model accuracy and settling
     - The table decks feed vdd_dco through the package's 0.5 Ω and 100 pF and run at the loop deck's
       step of 33.33 ps. The fresh starts read the ring within a few ns of en, while it still runs up
       to 5 TRK steps slow, so the code search takes its code and trk table again on a ring settled
       for 200 ns and stepped through the table's codes, and those settled decks carry the package's
       1 nH as well, which raised the ring at ff by 0.33 MHz (3.4 TRK steps). The in-place run holds
       the code that the search measured and is compared with that run. Before the 1 nH was added the
       offset was 0.12, 0.51 and 3.58 TRK steps; in the ``.ci/run`` pass of revision 9beb598 it was
       −0.60, −0.59 and +0.08 at tt, ss and ff.
     - loop bench ``table_offset`` at every corner; ``dco_table_loads`` leaves the pending list
   * - N3, DR29, DR40
     - model_match compared seven DCO edges after the FCW step, before the phase response peaks, and
       kept one of 16 start phases of the model (2.4 to 16.5 % over them at FCW 12 at tt, 4.4 to
       23.9 % at FCW 10.5). The deviation from the old locked line never peaks, so a longer window of
       it dilutes a wrong model.
     - serious: the row judged one TDC step of a ramp
     - The comparison takes the loop's phase error from the edges, against the reference at the FCW
       in force, normalised by the transistors' own peak, over a step run that goes on 22, 24 and 23
       cycles after the write at tt, ss and ff (the peak predicted at cycle 16 to 19 in the step model,
       with margin). The model starts at the delay from ref_b to ckv that the transistors held over
       the locked cycles, and where that lies within its spread of a tap boundary it also runs from
       either side and the worst counts. Figures: 2.2, 0.7 and 2.7 %, one candidate each, the
       transistors' peak at cycle 16, 21 and 17 (the ``.ci/run`` pass of revision 9beb598,
       doc/loop_bench.md).
     - loop bench ``model_match`` at every corner; ``tests/test_loop.py``: a model at 0.75 of the loop
       gain reads 23.2 to 24.7 % and fails at every start phase, one at 1.25 reads 18.5 to 22.8 %
       and fails only at some, so the limit separates a gain 25 % high at some start phases only
   * - N4
     - settle_margin missed at tt and ff (−11 and −1 cycles): at tt the preset sat 1.48 codes high
       and trk walked down through the settled cycles.
     - blocks settle_margin
     - With N1 and N2 the phase came within a quarter step after 13, 11 and 14 cycles at tt, ss and
       ff with 12, 12 and 14 allowed, but after 27 at tt with 16 allowed (the CI pass of f3f65e0 and
       a signoff sim at tt, margin −11 both times). There the loop's PHE read one TDC step for twelve
       cycles while the phase drifted through that step at about 0.08 steps a cycle, the rate that
       one step's correction sets, so a phase step of two TDC steps settles after about 26 cycles at
       tt. 28, 12 and 16 cycles are allowed; 28 at tt settled after 26 (margin +2, signoff sim), and
       the lock rows are taken on the settled loop there (wander 41.7 ps, 600.12 MHz).
     - loop bench ``settle_margin`` at every corner
   * - N5
     - The logic bench took 345 s alone and had 10 minutes; on a loaded machine it did not finish and
       the settling-monitor fault could not be judged.
     - blocks CI
     - The time-out is 40 minutes, a guard against a hang only; every limit inside the bench is a
       count of cycles or cases. A later CI run, on revision 3eb7fd4, stopped the dco bench at tt after
       its 30 minutes in the same way, under nice beside the loop runs, and gave no dco row; the
       time-outs of the niced dco, acq and tdc benches are now 60, 40 and 45 minutes, and the dco bench
       leaves the fresh-start ACQ and TRK runs, which no row of it read, to the model bench.
     - logic bench ``logic_bench`` and the settling-monitor fault in ``.ci/run``; the dco, acq and tdc
       rows in ``.ci/run``
