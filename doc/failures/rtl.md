# Loop logic design failures

## Bank code registers rejected by the Yosys slang frontend

The pvt and acq registers were first written with an asynchronous reset branch and no else branch, since nothing moves them yet. `read_slang` stopped with "simple if-else pattern expected in modeling an asynchronous load on a flip-flop". An explicit hold branch was added, and the design now elaborates and maps with no latch. Because their D input is their own output, synthesis reduces both registers to the constant 16, which is correct until a sequencer drives them.

## Unknown VPA copies when reset has no falling edge

In the first run of the VPA testbench, rst_n started low at time zero, so Icarus never saw a falling edge and the rising-edge copy stayed unknown until its first clock. Every count read in the first corner was X. The testbenches now start with rst_n high and drive it low 1 ns later, and any wrapper around adpll_core must do the same, because every register uses the asynchronous reset pattern.

## Icarus crash on queues inside automatic tasks

The first decode testbench kept the expected edge positions in queues declared inside an automatic task, and `vvp` (Icarus 13) exited with a segmentation fault before printing anything. A minimal case with one queue in an automatic task crashed the same way. The testbenches use fixed arrays with a count instead, and a queue only at module scope.

## VPA copies released after the fast counter

The upper VPA copies were first reset with the ckr domain, which leaves reset 8 reference cycles after the DCO starts, while the fast counter in vpa_div8 starts with the DCO. When ckv8 was high at the release, the rising-edge copy missed its first increment, and counts taken with vpa_q at 2 to 5 read 8 high. The logic bench's cold starts at ss (FCW 10.5) and ff (FCW 9 and 10.5) saw per-cycle advances of 19 and 3 where the DCO moved 11 and 11, the frequency loop never settled, and ACQ ended in cal_fail. The copies are now reset by the same signal as the fast counter (dco_on, whose inverse is div_rst), so each copy keeps its place against it from the first DCO edge.

## T_V from like edges at slow trim codes

TRIM first averaged the distance between two like edges. At ff with the untrimmed code the step is 78.6 ps, so a period at FCW 9 is 28.3 steps and two like edges rarely fit in the 30-tap line: three valid samples arrived in 40 cycles and TRIM failed. T_V is now the mean high time plus the mean low time, each from the two newest edges of a window (8 of each in TRIM, the last 8 of each in the running average). An edge of each kind fits in the line at every frequency and trim, and a duty cycle away from one half does not bias the sum.

## Stale trk on the first TRK cycle

The filter loaded its preset one edge after the sequencer entered TRK, so for one cycle the trk output showed the filter's previous value. After a declared relock (drift case of the logic bench) that value was 7, the re-centring read it as trk below 8 and stepped acq down by one code, and the loop relocked a second time 11 µs later. trk now holds the preset code until the filter has loaded it, and TRK acts only from the following cycle.

## Held T_V kept after an FCW change

A restart at PVT after a large FCW change skipped TRIM, so TRK used the T_V of the old frequency. At FCW 10.5 after 12 it was 12.5 % short, and the phase error alternated by 0.06 period from one cycle to the next (adpll_ctrl_tb). Every restart at PVT now runs TRIM again.

## Lock one cycle late after CTRL.en

Lock fell with dco_on, a register behind CTRL.en, one reference cycle after the write. The lock output is now also gated by CTRL.en and CTRL.pd themselves, and falls on the write's own edge.

## Icarus $isunknown on a concatenation

In the testbench's DCO model, `$isunknown({pvt, acq, trk})` went on returning 1 after all three codes were known, so the model stopped the DCO and then spun at one time step. The check is written as a reduction XOR compared with x.

## FILT reset word in the ckr domain

The ckr-domain copy of the register fields reset FILT to 0x0A3 (λ code 0, λ = 1/4) where the register block resets it to 0x2A3 (λ = 3/4). The ckr domain takes the register block's word within a few cycles of leaving reset, so only the co-simulation wrapper, which loads the fields itself, used the wrong λ. One transistor run was stopped before it ended. Both now give 0x2A3.

## The regA product wrapped

GAIN formed regA as a 22-bit constant times a 24-bit reciprocal in a 40-bit word, which wraps when the ACQ-to-TRK slope E is below 792. At tt and FCW 10.5 (E = 742) regA came out 276 where it should be 4372, so every later acquisition ran at a twentieth of its gain: after a reference stop with −3 % drift, acq crawled to a code 9 below the target and the loop had not locked 8 µs after the return. regA is now one division of the constant by E on the shared divider, which has no intermediate product.

## Multipliers and a divider in every ckr cycle

The logic as first written computed 32 multipliers and a divider in every reference cycle, most of them used once in calibration. Yosys with the slow Liberty gave 0.84 mm² of cells and the worst ckr path missed 20 ns by 75 ns at the slow corner, from the sequencer state through the phase detector, four IIR stages, the regT product and the α scaling (flow/synth.py on that revision, wire-load estimate). The calibration arithmetic now runs on one divider of two quotient bits a cycle, the per-cycle checks compare with thresholds computed once, the tracking path is split by one pipeline stage, and its sums are carry-save trees; the figures are in flow/synth_results.md.

## Sign of the unwrapped phase error

The phase detector was changed to form the unwrapped error from its fraction alone, taking the whole periods of the previous error plus or minus one. The whole part was first widened with zeros, so an error of −8 LSB became +65280 and was clamped at +128 periods; every cold start ended in cal_fail. It is now sign-extended.

## ACQ-to-TRK ratio off by 32

The ratio that re-centring applies was first divided as 64 E / D, but the ratio in Q6.6 is 32 E / D times 64, that is 2048 E / D, so every re-centring moved trk by a thirty-second of the ACQ step. In the drift case across a band the loop stayed in TRK with the DCO 0.5 % off until it relocked twice. The job now divides 2048 E.

## GAIN on a stale running period

GAIN first fitted its slopes on the running period from ACQ's last block of half periods. That block was taken while ACQ was still moving the frequency, and at tt it was 9 % off the period that TRIM measured a few cycles later. An edge that wrapped through the line during a fit then added a false step, and the slope at acq + 1 came out a fifth of the true one, so regA (0.3 over that slope) was 176 codes a period and the next acquisition rang between the bank's ends. GAIN now waits for the held period from TRIM, which takes one division of 8 cycles.

## A job lost in the cycle it started

The sequencer dropped a running period job when TRIM began, by clearing its job register. In the cycle where another job started in its place, that clear overrode the start, the new job's result was never taken, and at ss with FCW 0xA1C TRIM waited for a τ that stayed zero and ended in cal_fail. A job is now dropped only if no other starts in the same cycle, and a job that divides another's result (held after swept) waits for the cycle after it.

## Ringing ACQ loop on a registered phase error

To keep the regA product out of the paths that change state, ACQ's product reads the registered phase error, one more cycle of delay in its type-I loop. At the reset regA of 12 codes a period and the ss ACQ gain, the loop gain reached 0.44; with two cycles of delay acq rang by ±2 codes, the settling monitor restarted, and ACQ took 45 cycles at FCW 9 against 26 before. The reset regA is now 8 and calibration sets a loop gain of 0.2, where the two-delay loop is well damped, and the monitor looks at the code set a cycle earlier.

## TRIM's second measurement on the old period

The second TRIM measurement runs at a new trim code, but the acquisition loop still converted the TDC word with the period of the old one, up to 1.6 times off at ss. acq swung between 22 and 31, the sweep stalled, the block of half periods never filled and TRIM failed at its 40-cycle limit (FCW 0xAEC at ss). acq is now held at its mean over the last candidate cycles during the second measurement, which keeps the sweep within one ACQ step of FCW ± offset.

## Model comparison on a small response

With the pipeline cut, trk answers an FCW step a cycle later, and the ten-cycle transistor run left a DCO phase response of about 10 ps after the step. The model's trk codes matched the transistors' cycle for cycle, but one TRK step of the code table (33 to 34) was 36 % smaller than in the loop, and model_match read 40 % at tt against 20 %. The transistor run now has 13 cycles, eight of them after the step.

## PVT threshold against the band step

PVT kept a trial bit while the DCO ran below the target plus 2.3 %, half the band step at tt. At ff the bands step by 2.4 to 3.2 % and the ACQ span is ±1.95 %, so the chosen band often missed the target and ACQ moved one band (FCW 11.2 at ff took 63 cycles of ACQ). The threshold is now 1.86 %, which keeps the target inside the chosen band at all three corners; the count quantisation of ±1.1 % in the last trials still moves a band now and then.

## Area and slow-corner slack still over their targets

The plan asks for at most 0.15 mm² of cells and no negative slack at either corner. Four runs of `make synth` on the reworked datapath, all with the slow and fast Liberty, a 5 % derate and the 30k wire-load model, gave:

| Run | ABC script | Cell area | Worst ckr setup slack, slow / fast |
|---|---|---|---|
| 1 | Yosys default | 0.2045 mm² | −16.9 ns / not read |
| 2 | flow's speed script | 0.2515 mm² | −6.0 ns register to register / not read |
| 3 | flow's area script, decisions of the phase detector and the decode pipelined | 0.2133 mm² | −2.17 ns / +0.57 ns |
| 4 | flow's area script, the run committed in flow/synth_results.md | 0.2221 mm² | −1.75 ns / +0.57 ns |

The logic as first written gave 0.8386 mm² and −75.41 ns / −22.18 ns on the same script. The ref_b and ckv8 clocks and every hold check are met at both corners. The worst ckr path of run 4 arrives at 21.25 ns at the slow corner against 19.5 ns required. The area is a quarter of the first; the 1,173 flip-flops take 0.0575 mm² of it (Yosys stat of run 4) and the combinational logic the other 0.1646 mm², so meeting 0.15 mm² needs fewer operators, not a different mapping. Both targets stay open; the routed flow will replace the wire-load estimate with placement and sizing. Reset recovery is reported apart: each synchronised reset drives every flip-flop of its domain with no buffer tree before placement.

## TRIM's check on an undithered period (open)

At ss, FCW 0xA51 and 0xBE3 end in cal_fail (the FCW sweep at revision 1d82347, model). At 0xA51 TRIM measured τ = 169 ps at trim 10, which is right (168 ps in the corner table), and chose trim 12, predicted at 108 ps from the nominal step ratios and 104.7 ps in the table. The second measurement read an average of 310 sixteenths of a step, t_v = 19.4 steps or 100.1 ps, outside 100 to 125 ps, where 296 was due; the next block read 300, in range, but the check had already failed. The swept ratio there is 10.379, and its fraction times t_v is 7.01 steps, so the DCO edge keeps nearly the same place within a step for the whole block: the half periods do not dither over the step grid and their sum is off by up to one step, 5 % of t_v. The check allows no margin for that, so a trim predicted within 4 % of the range's end can fail it. Not repaired: the sweep offset should also keep the edge's motion per cycle away from a whole number of steps, or the second measurement should take a block at each of two offsets. The cases stand as misses of the sweep.

## ACQ moving a band at ff (open)

At ff, FCW 0x99E (the FCW sweep at revision 1d82347, model) locked at 5.07 µs, over the 5 µs limit. PVT chose band 4, ACQ spent 82 cycles, moved to band 3 and settled at acq 6, and TRIM began at 2.86 µs where other codes begin near 2 µs. This is the count quantisation of PVT's last trials (±1.1 %) named in the PVT threshold note above. Not repaired.

## Logic bench on the re-placed DCO's tables

The corner tables were remade (`make cases` steps, schematic) after the bank units of dco_core were
re-placed for even TRK steps. With the ACQ unit first shrunk to 5.5 fF (ACQ spans about 9 % narrower),
four cases failed that had passed before: at ff the largest accepted FCW step down lost lock 0.33 to
0.37 µs after the step at three gains, and the relock at FCW 10.5 after a stop with −8 % drift ended
in cal_fail; the model bench's lock time at ff rose to 5.17 µs (FCW 0x95A). With the unit back at
6.0 fF those pass, and one other case fails: the cold start at ss with the DCO at 0.92 of its table
and FCW 9.0 (ref_lost_clear_through_calibration) does not lock within 5 µs. The cause was not traced;
the case is a listed miss of the bench (tests/logic/listed_misses.txt).

## Jitter that depended on where the target falls between trk codes

The tracking filter rounded its code once a cycle and held it, so the loop could only reach the
target frequency by moving between two codes at the pace of its own dynamics, a limit cycle of
several TRK steps at a few hundred kilohertz. The model's jitter at ss_1v14_125c then depended on where
600 MHz fell between two codes: 10.7, 12.9, 19.0 and 18.5 ps with the table moved by 0, 1/4, 1/2 and
3/4 of a step (ad hoc model runs on the tables of revision 33b308a, doc/failures/faults.md), and on the
re-placed DCO's tables the model bench gave 16.66 ps against the row's 15 ps (quantisation alone
14.58 ps; CI pass started on revision 58a1ad2 and stopped once that figure was in, since the model
bench had finished). The filter now carries the fraction below a code to the next cycle, a
first-order sigma-delta at reference rate. On the same tables a 200 µs run of the jitter case gave
11.59 ps with the DCO noise off (14.59 ps before) and 11.34 ps with it (15.66 ps before), and 11.92
to 12.11 ps with the table moved by 1/4, 1/2 and 3/4 of a step (ad hoc model runs). The plan had held
the sigma-delta in reserve in the ckv8 domain; at reference rate it needs no crossing and keeps the
code's one cycle of latency.
