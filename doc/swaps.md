# Loop swap runs

The loop was closed first on the behavioural stand-ins and then with all nine leaves as transistors. The swap runs fill the steps between. Each one replaces one more stand-in by its transistor leaf and runs the loop for twelve reference cycles, started in lock at FCW 12, with the FCW stepped to 12 + 1/32 at ckr 8. They are development runs made by `benches/dev/swaps.py`, not signoff benches, and every figure below is from the schematic at tt (1.2 V, 25 °C).

| Step | Transistor leaves | Stand-ins |
|---|---|---|
| 1 | dco_core, dco_buf | tdc_behav, ref_buf_behav, vpa_div8_behav |
| 2 | dco_core, dco_buf, vpa_div8 | tdc_behav, ref_buf_behav |
| 3 | dco_core, dco_buf, vpa_div8, ref_buf | tdc_behav |
| 4 | all nine leaves | none |

## Deck

Each deck contains the package supplies, the reference source and the logic (logic_io with its kit cells) of the loop bench's transistor run, and it starts from zero with uic at period/50. The stand-ins are the event models of the settling run. A transistor net that feeds a stand-in carries a kit cell (sg13g2_buf_1) as the load of the missing input and enters the event model through an adc_bridge at half supply with 20 ps delay. A stand-in output that feeds a transistor leaf (cks in step 2, smp in step 3) leaves through a dac_bridge with 50 ps edges and a sg13g2_buf_1. Stand-in outputs into the logic go through the dac_bridge straight into logic_io's input cells, as in the settling run. The post_div input on ckv_d is a kit cell in every step, and the wire capacitors of the analog top are kept on the nets that remain.

The presets are found as the loop bench finds them, by `find_codes` at 600 MHz and `trim_search` at tt, once for all steps (`swaps.py presets FOLDER`):

| Preset | Value |
|---|---|
| pvt, acq | 23, 22 |
| trk | 33.12 (table 594.43 MHz at trk 0, 599.81 MHz at trk 32, 605.09 MHz at trk 63) |
| TRK gain | 169.6 kHz per LSB |
| cs, va | 2, 2 |
| TDC step, window | 113.96 ps, 3.569 ns |
| tv_steps, regt | 14.625, 294.89 |

A step is run with `python3 benches/dev/swaps.py N FOLDER`. The runner writes the tt header and the cell netlist into FOLDER and sets the SIGNOFF_* variables the way signoff does.

## Results

Runs: `benches/dev/swaps.py` steps 1 to 3 (tt, schematic), and for step 4 the transistor run of the loop bench (`signoff sim signoff/adpll.toml loop --corner tt`, schematic).

| Step | f(ckv) in lock | f − table | vdd_dco drop | T_V | Step seen | Edge position | CPU |
|---|---|---|---|---|---|---|---|
| 1 | 599.724 MHz | −0.399 MHz | 1.50 mV | 14.625 | 114.01 ps | 2 to 3 | 391 s |
| 2 | 599.722 MHz | −0.401 MHz | 1.37 mV | 14.625 | 114.01 ps | 2 to 3 | 524 s |
| 3 | 599.678 MHz | −0.414 MHz | 1.56 mV | 14.625 | 114.02 ps | 14 | 582 s |
| 4 | 599.734 MHz | −0.457 MHz | 1.26 mV | 14.625 | 114.01 ps | 1 | 2469 s |

| Step | Reference edge to ckr | ckr to trk pins | R_V a cycle | Count errors | PHE after the step | trk after the step |
|---|---|---|---|---|---|---|
| 1 | 5.98 or 7.65 ns | 0.137 ns | 11 or 12 | 0 | +1/32 a cycle | +2 in 4 cycles |
| 2 | 5.97 or 7.64 ns | 0.136 ns | 11 or 12 | 0 | +1/32 a cycle | +2 in 4 cycles |
| 3 | 6.60 to 6.69 ns | 0.141 ns | 12 | 0 | +1/32 a cycle | +3 in 4 cycles |
| 4 | 6.63 to 6.68 ns (8.28 ns at ckr 1) | not recorded | 11 at ckr 2, then 12 | 0 | +1/32 a cycle | +3 in 4 cycles |

The frequency in lock is the mean over the reference cycles read at ckr 3 to 7, and "f − table" compares each cycle with the stand-in's table at the trk code the pins held in that cycle. Step 4 records neither the trk pins nor vdd_dco, so its table comparison takes the trk register of the trace, and its supply drop is the mean vdd_dco current times the package's 0.5 Ω. Its CPU figure is the bench's transistor run time, the elapsed time that ngspice reports (printed as transistor_cpu_s then, transistor_elapsed_s now), while steps 1 to 3 give the CPU time of the ngspice process. The step seen is 1/(f · T_V). R_V a cycle is checked against the ckv rising edges counted between successive ckr edges. The latency is read from the trace time of ckr against the rising reference crossing before it, and from ckr to the first change of the trk pins.

The swaps change little. The transistor DCO runs 0.40 to 0.46 MHz (2.4 to 2.7 TRK steps) below the table in every step, so the preset trk is short and PHE stands at +0.10 of a period in steps 1, 2 and 4 (+0.035 in step 3, where the drift stays within one TDC step until the FCW step). The loop answers by raising trk from 33 to 35 or 36 during the cycles that were meant to be locked, and then the FCW step adds exactly 1/32 of a period to PHE each cycle, which trk follows from ckr 9 or 10 on. Note that the loop bench's correction_codes (3.70 at tt) takes the mean trk of ckr 3 to 7 as its base, so it holds part of this climb as well as the response to the step. The trk register changes at the ckr that follows the reference edge, 6.0 to 7.7 ns after it, and the trk pins follow 0.14 ns later, so a correction lands within the reference cycle that caused it.

The decoded edge position agrees with the waveforms in steps 1 to 3. Position times step is the time from the last ckv rising edge to the end of the window (248 ps in step 1 and 244 ps in step 2, 1350 ps in step 3, measured from the reference crossing), plus the ref_b delay, less the 20 ps bridge. The ref_b delay is 100 ps in the stand-in and 247 ps in ref_buf (dividers bench, tt, schematic), which gives 2.9 steps in steps 1 and 2 and 13.8 steps in step 3. The jump to 14 in step 3 comes mostly from a different start-up phase of the ring and not from ref_buf, since the deck around the DCO changed. In step 3 the newest ckv edge reaches the line less than one step before the freeze, so the decoder reads the edge one period older. Step 4 starts at the same ring phase as step 3 (1346 ps) and decodes position 1, where the stand-in would have read about −0.8 and wrapped to 14. The transistor TDC with its ref_buf therefore places the freeze about two steps (some 250 ps) later against the ckv edge than the stand-in with ref_buf does, counting the enabler and aligner delays together.

In steps 1 and 2 the smp edge of the stand-ins falls within a few tens of ps of a falling ckv edge, so the retimer takes either edge and ckr moves by one DCO period from cycle to cycle (5.98 or 7.65 ns after the reference edge). R_V then advances by 11 in the cycle where ckr moves a period earlier. PHE does not jump, because the phase detector unwraps the error to within half a period of the previous one, so the whole period drops out. In step 3 smp sits about 0.3 ns clear of the falling ckv edges, mostly because of the ring's different start-up phase and partly because ref_buf delays ref_b, and thus smp, by about 150 ps more than the stand-in.

For the same 252 ns, CPU grows from 391 s (step 1) by 133 s with vpa_div8 and by 58 s with ref_buf, to 582 s (step 3). The TDC and its edge blocks add about 1,900 s, so step 4 takes 2,469 s, about six times step 1.

## DCO below the table

Ad hoc runs of the DCO alone (dco.sp at pvt 23, acq 22, trk 33, 45 ns, tt, schematic) split the offset. With ideal supplies and the code pins driven through sg13g2_buf_1 cells, as logic_io drives them, the ring ran at 600.70 MHz, 0.7 MHz above the dco bench's 599.96 MHz with ideal code sources. The loads on ckv and ckv_d do not account for this (600.68 MHz with the loop's loads, 600.70 MHz with the bench's). With the package supplies as well, vdd_dco sat 1.19 mV low (2.5 mA through 0.5 Ω) and the ring ran at 599.30 MHz. The dco bench's deck for these codes, lengthened to 40 ns, gave 599.96 MHz at 1.2 V and 598.58 MHz at 1.1988 V, a supply pushing of 1.16 MHz per mV. The stand-in table misses both effects, so the settling run locks about 2.4 TRK steps away from where the transistor loop locks.

## Failures

- The first step 1 run stopped with "time reversal (1.5e-08->1.4992e-08) in Icarus Shim VPI" because it was compiled with the wrapper that still released rst_n on a delay of its own. The wrapper now releases rst_n on a falling edge of ckr, and every run above uses it.
- The first deck was rejected with "Missing [, an array connection was expected", because adc_bridge and dac_bridge take their ports as arrays in brackets, and a bus net such as tdc_q[29] cannot be named inside one. The runner now drops the bus index from every net name in its decks (tdc_q29).
- Counting ckv edges between reference edges gave 11 and 13 in one pair of cycles in step 1, because a ckv edge fell at the reference crossing. The count is now taken between successive ckr edges, which sit half a DCO period away from every rising ckv edge.
- The DCO runs 0.7 MHz faster with kit cells on its code pins than with ideal code sources, and 1.4 MHz slower with the package's 1.2 mV drop on vdd_dco, and neither the dco bench nor the stand-in table includes these. The cause lies with the DCO and its bench, and no leaf or bench was changed here.
