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
