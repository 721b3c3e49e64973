# Loop design failures

Figures are from schematic simulations at tt (1.2 V, 25 °C).

## Whole transistor loop too slow to run until settled

The first transistor loop deck (all nine leaves, logic_io with its 60 kit buffers, about 1,800 PSP devices) took 2,220 s of CPU for 12.5 reference cycles (250 ns, 15,245 time points), which is 146 ms a time point. Every PSP device is evaluated at every Newton iteration, about 13 µs each, whether it switches or not. A run from the FCW step until settled plus ten cycles needs 330 reference cycles, so it would take about 16 hours a corner, against the 30 minutes that allow one run. The loop bench therefore makes the two runs that the specification allows in its place: a settling run on stand-ins fitted to the corner's own DCO and TDC runs, and a short run with every block as transistors, started in lock.

## Transistor TDC in the settling run

The settling run was first planned with only the oscillator and dividers as stand-ins and the TDC, edge blocks and ref_buf as transistors. With about 1,500 devices left, the cost per time point scales to about 120 ms from the run above, and the behavioural development run needed 44,637 time points for 261 cycles, so the estimate is about 90 minutes a corner. This was estimated, not run. The settling run now takes the TDC, the edge blocks and ref_buf as event models too (step and window from the corner's tdc runs), and joins them by digital nodes, so the time step grows between edges. The logic still sees the transistor kit cells of logic_io at every port.

## Operating point of the loop deck

The first transistor loop deck stopped in its operating point (gmin and source stepping both failed), because the ring, the latches and the flip-flops have no unique DC state. The deck now starts from zero with uic, and every supply ramps up in 5 ns through its 1 nH and 0.5 Ω, so the circuit powers up as it would on the chip.

## Loop run shorter than the settling time

The plan's loop run of about 130 reference cycles ends while the phase error after the FCW step of 1/16 is still near three TDC steps. With α = 3/32 and ρ = 1/1024 the slow pole's time constant is about 84 cycles, and the behavioural development run settled within one step 215 cycles after the step. The settling run lasts 262 cycles with the step at cycle 6, and the bench prints the largest phase error of the last ten cycles, which the row loop_settled holds below one TDC step.

## Icarus time reversal at reset release

The first settling run at tt logged "time reversal (1.5e-08->1.491e-08) in Icarus Shim VPI" four times. The wrapper released rst_n after a delay of its own (15 ns), Icarus advanced to that time, and ngspice then rejected the analog step that reached it, with the package's 1 nH and 100 pF ringing, and stepped back. Icarus cannot step back. The wrapper now releases rst_n and writes its trace on falling edges of ckr, one of its inputs, so it never schedules an event of its own after time zero. The settling run also takes ideal supplies, since its stand-ins draw no current that matters and the ringing package only adds rejected steps.

## Settling run too short

The settling run of 262 cycles at tt ended with the phase error still at 1.2 TDC steps over its last ten cycles, after the slow tail of the step response crossed the trk quantisation (trk held 52 to 54 and the decoded edge moved between taps 10 and 12). The loop settled within one step only 252 cycles after the FCW step. The slow pole alone leaves 0.6 steps at that point. The run now lasts 330 cycles.

## Period average biased in lock

In the settling runs the averaged period T_V ended at 14.25, 14.38 and 14.13 steps (tt, ss_1v14_125c, ff_1v26_m40c) against 14.6 steps from the corner's TDC step. In lock the DCO phase hardly moves against the window, so every period sample is the same whole number of steps (14 or 15), and the average takes that number rather than the true period. The quantiser levels then move off the half step that the realignment set, and the largest phase error over the last ten cycles reached 0.998 steps at tt, although it stayed between two adjacent levels. Not fixed in this stage: TRIM and GAIN will measure T_V while the phase sweeps a whole period, and TRK will hold that value (pending row trim_calibration).

## Transistor run not started in lock

The transistor run took its trk preset from the code table, which is measured with ideal supplies and only the inverter loads of the dco bench. In the loop the ring ran about 0.4 MHz lower at tt, so PHE stood near 1.5 TDC steps and trk climbed from 33 to 36 during the cycles that were called locked. The loop bench now measures the offset of the DCO in the loop first and shifts the preset by it. At tt the first version of that run gave −701 kHz and a preset of 37.24, and in the transistor run trk held 37 and 38 over the locked cycles with |PHE| at 0.51 steps (loop bench at tt, schematic, before the ring was narrowed).

## Offset read from a coarser time step

That first in-place run held the DCO, the package network, kit buffers on the code pins and the cells on ckv and ckv_d, and took 50 time steps a 600 MHz period, while the code table's runs take 57.5. A ring in trap at 50 steps a period runs about 0.15 % slow: at tt with pvt 23, acq 22 and trk 37 that deck gave 599.95, 600.66 and 600.83 MHz at 50, 100 and 200 steps a period (ad hoc runs, schematic). The offset therefore held 250 kHz of step error, and the locked cycles ran at 600.26 MHz. Absolute frequencies of every deck at 50 steps a period read about 0.15 % low for the same reason, which the DCO rows leave as margin.

## Offset of a reduced deck at the slow corner

With the table's step the reduced deck agreed with the loop at tt (600.18 against 600.20 MHz at trk 37), but not at ss_1v14_125c. In the first CI run of the narrowed ring it read +2.26 MHz, while the transistor run at the preset trk of 26 ran at 598.80 MHz, 1.2 MHz below what the reduced deck gave at that code (599.96 MHz), so PHE rose to 2.5 steps in the locked cycles and trk moved by only 0.13 codes after the FCW step, too little to judge the correction. Two ad hoc runs at ss with pvt 28, acq 14 and trk 26 located the difference: the whole analog top with kit drivers on its code pins gave 599.75 MHz, and the transistor deck with logic_io and the logic in d_cosim, with regT at zero so that trk held, gave 598.80 MHz, as the loop did. The cause inside logic_io was not found then. A later study of the code table's deck found that the bottom plates of off bank units float and keep the level of their code history, and that the loop's wrapper holds the reset codes until the release, which moved the ring by 465 kHz at tt against codes held from power-up; that is the likely cause, though this reduced deck was not rerun (doc/failures/dco.md, "Code table against the DCO in the loop"). The offset is now measured with the transistor run itself, cut to 40 ns with regT at zero, over 25 to 40 ns.

## DCO stuck at power-up in the transistor run

After the ring was narrowed, the first transistor run at tt produced no ckr at all: p and n sat at 37 mV and the ring drew 2 mA. The logic drives dco_en high from the first instant of the run, so the ring powered up enabled from all nodes at 0 V, and each single-ended path of the pseudo-differential ring, an even loop of eight inverters, settled in its common-mode state. On the chip RESET holds the DCO off until the supplies are up. The co-simulation wrapper now takes ref_b as an input, as the logic of the plan does, and holds dco_en low until the first reference edge, while the supplies ramp in 2 ns. Short runs of the transistor deck then started the ring at tt, ss_1v14_125c and ff_1v26_m40c, with the first ckr at 30.6, 35.8 and 28.4 ns (ad hoc runs, schematic).

## Correction too small to judge at the slow corner

With the FCW stepped down by 1/16, the correction ratio at ss_1v14_125c came out at 0.495 against the 0.5 bound, while tt and ff gave 0.889 and 0.939 (first CI pass, schematic). trk moved by only 1.18 codes there, because the TRK gain of 240 kHz a code gives a small proportional response, the preset was about one code low so the integral rose during the same cycles, and the ring drifted up by about 0.2 MHz over the run at fixed codes. The step is now 1/8, which moved trk by 2.98 codes at ss and gave ratios of 0.961, 0.760 and 0.979 at tt, ss and ff (second CI pass).

## Time reversal in the settling run at trtol 7

ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device, and the option xtrtol
sets it back. On the first 18 ns of the transistor deck at tt, xtrtol=7 took 42 % less CPU than the
default, with the ring 0.045 % slower (ad hoc runs), and in the loop bench at tt the transistor run
took 6,572 time points against 11,854 at trtol 1 (its figures were not kept: the next bench run
emptied the folder). The settling run, with
the same option, stopped on twelve "time reversal in Icarus Shim VPI" errors: its event stand-ins
meet time steps that ngspice rejects after d_cosim has already moved Icarus on, and Icarus cannot
step back (loop bench at tt). The transistor decks keep xtrtol=7 and the settling run the default;
a time reversal in any run stops the bench, since the log is searched for errors.

## The model's step response against the transistors (model_match)

The loop bench runs the transistor run's FCW step (12 to 12 − 19/256 at tt) in the model from the
same presets and compares the DCO's output phase at the four reference edges after the step. Three
attempts at tt, each on the same transistor run:

| Attempt | Model DCO | Line through the locked cycles | Transistor deviation (ps) | Model deviation (ps) | model_error_pct |
|---|---|---|---|---|---|
| 1 | trk table of the bench shifted by the in-place offset | fitted slope and offset | 3.7, 0.4, −9.4, −29.2 | 2.3, −2.5, −15.2, −38.0 | 30.3 |
| 2 | as 1 | slope FCW · f_ref, offset fitted | 8.6, 7.1, −1.2, −19.2 | 9.8, 7.6, −2.6, −22.9 | 19.1 |
| 3 | a line in trk through the in-place frequency and a TRK gain measured in place (147.8 kHz a code, held 12 codes lower) | fitted slope and offset | 3.7, 0.4, −9.4, −29.2 | −8.4, −20.5, −37.6, −62.4 | 114 |

The trk codes show the cause. In attempt 1 the model and the transistors run the same codes from
ckr 6 on (29, 28, 26, 24), and differ only in when one dither step to trk 30 falls in the locked
cycles (ckr 4 in the model, ckr 5 on transistors). That single code for one cycle moves the fitted
line, and four cycles later the deviation by about 9 ps of the 29 ps. In attempt 3 the model's PHE
sat on the other side of a quantiser level in the locked cycles, so its trk left 29 one cycle earlier
and in the other direction, although its DCO differs from attempt 1's by 3 kHz at the preset code.
With at most 19/256 of FCW (the step must stay within half the TRK range) and four reference cycles
after it, the response is a few trk codes, and where a one-code dither falls decides a fifth of it.
Attempt 2 passes at tt only narrowly and was not adopted, because its line was chosen after the
figures were seen and the same quantisation decides it. The bench keeps attempt 1, and the row
stays pending. In the CI pass that landed it the figures were 29.2 % at tt, 213.4 % at
ss_1v14_125c and 5.8 % at ff_1v26_m40c. At ss the transistor run's trk preset is about one code low,
so its trk climbs from 30 to 32 through the locked cycles and the line through them is not that of a
locked DCO, while the model's DCO starts on the target. A comparison that does not hang on the
quantiser's phase needs the model to start from the transistors' sub-step DCO phase, or a longer
transistor run, and the ss preset needs the in-place offset to land within a code.

### Attempts 4 and 5: the transistors' sub-step phase and their locked frequency

Two more attempts ran the step model again, ad hoc, against the transistor runs of the CI pass that
landed attempt 1 (same design and presets), at all three corners.

| Attempt | Change | tt | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|---|
| 1 | (as above) | 29.2 % | 213.4 % | 5.8 % |
| 4 | the model's DCO started at 16 delays evenly within one TDC step; the run kept is the one whose PHE over the locked cycles (ckr 2 to 5) matches the transistors' trace, the middle of the longest run of matches | 14.1 % | 213.3 % | 9.5 % |
| 5 | as 4, with the model's trk table shifted so that it runs at the transistors' own frequency over the locked cycles at their time-weighted trk, in place of the in-place offset | 14.1 % | 79.5 % | 9.5 % |

At tt, 13 of the 16 start delays reproduce the transistors' PHE over the locked cycles; the three
that do not put the dither step to trk 30 one cycle early, which is attempt 1's run. At ff the
matching runs differ from attempt 1 by one dither code after the step and the figure rose from 5.8
to 9.5 %. At ss no start delay matched in attempt 4: the transistors' PHE rose from 0.46 to 1.48
steps at ckr 4 because their ring ran about 0.35 MHz below 600 MHz in the locked cycles, while the
model's ran on target. The in-place run holds trk at the table's code for 600 MHz (35.3) and the
preset then moves 5 codes lower on the table's TRK gain of 240 kHz a code, but in place the ring
moved by 272 kHz a code over those 5 codes, so the preset landed about 0.6 code low. Attempt 5
takes the model's frequency from the transistors' locked cycles, and at ss its runs then match the
transistors' trk codes through every cycle (30, 30, 31, 31, 32, 31, 30, 28, 26). The response
still differs by 79 %: at fixed codes the ss ring's frequency rose by about 0.2 MHz over the run
(599.65 MHz at 40 to 60 ns, 599.8 to 599.95 MHz after 120 ns, with the trk codes taken out on the
table's gain), while its supply currents stayed constant to 0.5 %. The cause of that drift was
not found; an off bank capacitor whose plate floats and leaks at 125 °C would give such a drift, and
was not checked. The bench keeps attempt 5: both of its choices use only the cycles before the FCW
step, and the response after the step is compared as before.

In the loop bench at ff_1v26_m40c with the transistor decks at trtol 7, every start delay read a PHE
of 9/256 of a period over the locked cycles where the transistors read 8/256, so all sixteen tied,
and the middle index that the tie fell back on was the one delay whose trk codes after the step
differed from the other fifteen's: 116.7 % against 9.9 to 10.4 % for the rest. Where the locked
cycles cannot tell the delays apart, the bench now keeps one of those whose whole trace is the
commonest, the likeliest outcome for a phase that is equally likely anywhere in the step. In the
`.ci/run` pass of that revision model_match was 7.6, 6.0 and 9.9 % at tt, ss_1v14_125c and
ff_1v26_m40c, and the row is met.

## Reset trim code in the first windows of the transistor run

With the whole logic behind the wrapper, the trim outputs came from the ckr domain, which is held in
reset until the release and shows the mid code (cs 2, va 2). At ss_1v14_125c the preset code is
(2, 0), so the first windows ran with a 168 ps step, the realignment took a tap position two steps
off, and PHE stood 0.168 period (2.5 steps) high from the next cycle on. trk climbed from 30 to 33
in the cycles meant to be locked, and the correction ratio came out at 0.482 (first CI pass of the
whole logic). The step model failed there too, since its table knows only the preset trim. Until the
release the wrapper now shows the line the preset trim, the code that TRIM would have chosen long
before TRK, and the step model forces the same on its cs and va outputs. At tt the preset is the
mid code, so the typical runs did not show it.

## Settling of the whole transistor run

The whole transistor run was first built with the reference stepped three TDC steps late at the fifth
edge and ten cycles allowed for settling before the ten settled cycles (31 cycles, loop bench at tt,
schematic, 2,269 s of ngspice time). The DCO's phase, read on its edges, held the step for four
cycles, fell about a quarter step a cycle and then crept: 1.08 steps 12 cycles after the step, 0.52
after 16 and 0.24 after 20, so the run settled within a quarter step only after 21 cycles
(settle_margin_cycles −11). Over the ten "settled" cycles the phase still fell by 1.3 steps, which
failed transistor_locked_phase (1.297 steps against 1), and the line through them, on which the FCW
step's response is read, was bent by the tail: model_error_pct came out at 73.6 %. The model run of
the same sequence, on the bench's own tables, also settled in 21 cycles, so the loop does what the
model says. The slow part is the integral path's pole (ρ_T of 1/1024 with the pipelined proportional
path), and the plan's 28 to 32 cycles had assumed about ten cycles to settle.

A phase error of two steps does not settle faster once quantisation is counted. Model runs of the
sequence with the reference two steps late at the fourth edge, at eight sub-step starting phases,
settled within a quarter step in 11 to 24 cycles at tt, 14 to 35 at ss_1v14_125c and 12 to 19 at
ff_1v26_m40c (ad hoc runs on the tables of the CI pass of revision 432ed09). The spread comes from the
TDC: once the error is inside a step the loop moves only when the quantised reading changes, and
the settled phase can lie up to about a step from where it was before the step, so the row on the
settled phase error is the loop's own reading of it (PHE times T_V) and the shift of the DCO's phase
is printed beside it.

A second pass of the single run, with the reference two steps late at the fourth edge and 14 cycles
allowed for settling (34 cycles, loop bench at all three corners, schematic, revision before the
re-placed DCO banks), settled within a quarter step after 13, 25 and 25 cycles at tt, ss_1v14_125c
and ff_1v26_m40c (margins +1, −11 and −11). The lock rows held (wander 28.6, 61.8 and 79.4 ps; the
loop's own phase error 0.51 steps), but model_error_pct came out at 21.2 % at tt and 27.5 % at ss,
over the 20 % of model_match, with the model's PHE over the settled cycles matching the transistors'
only to 0.27 and 0.40 of a reading. At ss the settled phase still swings by 0.54 steps peak to peak,
wider than the ±0.25 step band of the settling rule, so no number of cycles meets that rule there;
at ff the preset had landed 2.9 codes off, and the phase drifted down by about a step while the
integral moved. The FCW step therefore went back into its own run, started in lock as before, beside
the settling run, and the preset is now refined by a second run in place.

## Settled phase error at ss and ff in the CI pass of the two runs

In the `.ci/run` pass of revision b7b123a (settling run with 12 cycles to settle, schematic) the
loop's own phase error over the ten settled cycles was 0.514, 1.541 and 1.530 steps at tt,
ss_1v14_125c and ff_1v26_m40c, so loop_settled (at most 1 step) failed at ss and ff. At ss the TDC read
−1.54 steps from the phase step until ckr 19 and −0.51 from ckr 20, so the first five settled cycles
still held the old reading. The cause is the preset: the second run in place put the ring within
−17.5 and +86.7 kHz of 600 MHz over 25 to 40 ns at ss and ff, yet over the settled cycles the loop's
trk sat 2.01 and 3.79 codes below the preset (1.23 at tt), so the ring ran faster later in the run
than in its first 40 ns and the integral path, with its slow pole, was still walking the code down.
The likeliest reason is the floating bottom plates of the off bank units, whose level follows the
code history and, at 125 °C, the switch leakage (doc/failures/dco.md, "Code table against the DCO in
the loop"); it was not isolated in a run of its own. The fixes open are a defined plate level in
dco_core, an in-place measurement taken later in the run, or more cycles to settle where the drift is
largest (at ss the reading had moved by ckr 20, so 17 cycles would have held it).

A loop bench run at ss_1v14_125c with 17 cycles allowed to settle (31 cycles, schematic, after the CI
pass, not in CI) settled within a quarter step after 12 cycles (margin +5) with a wander of 28.7 ps,
but the loop's reading again reached 1.541 steps: it sat at −0.51 steps from ckr 20 to 27 and went
back to −1.54 at ckr 28 to 30, while trk held 25 to 26 codes against the preset of 27.07. More cycles
therefore do not mend it. The reading sits near the step below because the ring keeps speeding up
through the run, and a type-II loop follows a frequency ramp with a standing phase error; the drift
itself, most likely the off units' floating plates at 125 °C, has to be removed in dco_core.

## Plates of the PVT bank settling at the release

The drift was the slow relaxation of the plates of off PVT units at 125 °C, and each PVT plate now
has a pull-down (doc/failures/dco.md, "Drift of the ring from the floating plates of the PVT bank").
A loop bench run at all three corners with it (15 cycles to settle, in-place runs read from 60 to
80 ns, xtrtol 12 and reltol 2e-3 on the transistor decks; signoff sim, schematic, not in CI) met
loop_settled at every corner (0.514, 0.514 and 0.510 steps at tt, ss_1v14_125c and ff_1v26_m40c),
with the TDC reading −0.51 steps from ckr 13, 4 and 12, and the correction (1.008, 0.980 and 0.987).
It failed model_match at tt and ss (34.9 and 51.3 %, 5.4 % at ff). The wrapper still released the
logic's reset codes (pvt 16) to the preset at 15.7 ns, so the PVT units that the preset opened had
their plates pulled from vdd to vss while the step run's locked cycles began: at ss the ring ran at
592.2 MHz over 20 to 30 ns and reached 600 MHz only after 60 ns, and the TDC read +1.48 steps by
ckr 3. The line through ckr 2 to 6, against which both runs' responses to the FCW step are read,
was bent by that recovery, which the model, started settled, does not have. The wrapper now shows
the DCO its preset pvt, acq and trk from time zero, as calibration would have left them long before
TRK, so the plates start near their settled level.


With the preset codes shown from the start, a loop bench run at all three corners (signoff sim,
schematic, not in CI, 15 cycles to settle, both runs in place read from 60 to 80 ns) met
model_match at 6.2, 9.0 and 6.9 % at tt, ss_1v14_125c and ff_1v26_m40c, and loop_settled at 0.514,
0.514 and 0.510 steps; the TDC read −0.51 steps from 8, 7 and 10 cycles after the phase step. The
step run at ss read +0.46 steps before its FCW step, against +1.48 before the change.

## The single transistor run with the plates pulled down

With the PVT plates pulled down and the preset codes shown from the start, the single run was tried
a third time, since it would save seven reference cycles a corner against the settling and step runs
side by side: 14 cycles to settle, ten settled cycles, the FCW written at the ckr before the last
settled one and eight cycles after it, 34 cycles in all, the preset from one run in place read from
50 to 70 ns (loop bench at the three corners, signoff sim, schematic, working tree of revision
c4b4dbe, not in CI). The settling part behaved as in the two runs: the TDC read −0.51 steps from ckr
12, 11 and 14 at tt, ss_1v14_125c and ff_1v26_m40c, the wander over the settled cycles was 66.5, 21.7
and 56.4 ps, the correction 1.055, 1.086 and 0.997, and the count right. Two things failed.

The loop's own reading over the settled cycles came out at 1.600 and 2.226 steps at tt and ss,
because a FCW written at ckr N already changes the reference phase that PHE reads at ckr N + 1, the
last settled cycle; the write belongs at the last settled ckr, one cycle later.

The model comparison came out at 31.5, 10.8 and 22.9 %. At tt the settled phase still wanders by 0.58
steps peak to peak and first stays within a quarter step of its mean 25 cycles after the phase step,
and at ff after 15, so the line through the settled cycles, on which the response to the FCW step is
read, still carries the tail, and the model run whose PHE best matches the transistors' over those
cycles (0.070 of a reading apart at tt) does not carry the same tail. Reading the line through fewer
of the last settled edges, from the same runs, gave 20.9, 4.9 and 29.5 % with eight edges and 19.9,
1.3 and 16.4 % with five, so no span passes at every corner with margin. The two runs stay, with the
preset now from one run in place.

## A coarser time step on the transistor decks

The transistor decks take a step of a fiftieth of a 600 MHz period (33 ps), and nearly every accepted
point sits at that step, so a coarser one looked like the largest saving left. The run in place (70 ns,
tt, schematic, copied from the CI pass of revision 5cf8f22 and run ad hoc) took 175 s of CPU at 33 ps,
146 s at 50 ps and 132 s at 67 ps, but at 50 and 67 ps the logic's Icarus logged "time reversal" at
15.5 ns: ngspice rejected a step that the event side had already passed, which Icarus cannot undo. The
step stays at 33 ps. On the same deck cut to 40 ns, vntol 1e-5 with abstol 1e-10 saved 1.8 % and reltol
5e-3 saved 3.3 % of CPU, and gear cost 4.5 % more; none was kept.

## Settling with the off plates held

With the ACQ and TRK plates clamped and the code search taken on a settled ring, the loop bench was run
once at each corner (`signoff sim signoff/adpll.toml loop`, schematic, 2026-12-22, before the package's
1 nH went into the code search's decks) with 12, 12 and 14 settling cycles. The offset of the DCO in
place from its table fell to 0.12, 0.51 and 3.58 TRK steps at tt, ss_1v14_125c and ff_1v26_m40c, and
the phase came within a quarter step of its settled mean after 13, 11 and 14 cycles (settle_margin
−1, +1 and 0), against 23, 10 and 15 in the CI pass of revision 2c36bcf. trk over the settled cycles
still sat 1.49, 0.45 and 1.2 codes below the preset, and at tt the ring ran at 599.81 MHz over them.
That is the slow pole of the tracking loop, which the reference's phase step of two TDC steps
charges through the integral path, and not the table: the DCO at that trk reads the same on the
code search's table as in place. The configuration now allows 16, 12 and 16 cycles.

The step run was taken 22, 22 and 23 cycles past the FCW write in the same runs. The transistors'
phase error peaked at cycle 18, 20 and 18, and model_match read 2.0, 1.5 and 2.3 % with one start
candidate at each corner. At ss the peak left exactly the two cycles that the bench needs after it,
so the step run there goes on 24 cycles.

### The settling run at tt with 16 cycles allowed

The `.ci/run` pass of revision f3f65e0 (16, 12 and 16 cycles allowed) missed settle_margin at tt by
11 cycles, and a `signoff sim` of the loop bench at tt on the same revision repeated it (settled after
27 cycles, schematic, 2026-12-22). The DCO's phase against the reference, read on its edges, fell
from 1.8 TDC steps after the phase step at about 0.1 steps a cycle through the whole run. The
loop's PHE read −0.1 of a DCO period (1.5 TDC steps) until cycle 12, then −0.04 (0.6 steps) from
cycle 13 to 24 and +0.04 from cycle 25, while trk sat 1.5 to 2 codes below the preset: within one
TDC step the loop sees a constant error, so the phase drifts through the step at the rate that one
step's correction sets, and a phase step of two TDC steps takes about 26 cycles at tt. The earlier
run with 12 cycles allowed settled after 13 only because its settled window lay across the same
drift, whose spread happened to stay inside the quarter-step band about its mean.

Cause: the number of cycles allowed was taken from one run, whose figure depends on where the
settled window falls on a drift through one TDC step. Fix: 28 cycles at tt. The loop bench at tt
with 28 settled after 26 cycles (margin +2), and over its settled cycles the phase lay within a
band of 0.37 steps (wander 41.7 ps), the ring at 600.12 MHz and the spur at −67.4 dBc (signoff sim,
schematic, 2026-12-22). The twelve cycles more cost 182 s more of ngspice time for the settling run
(1,390 s against 1,208 s).
