# Loop design failures

Figures are from schematic simulations at tt (1.2 V, 25 °C).

## Whole transistor loop too slow to run until settled

The first transistor loop deck (all nine leaves, logic_io with its 60 kit buffers, about 1,800 PSP devices) took 2,220 s of CPU for 12.5 reference cycles (250 ns, 15,245 time points), which is 146 ms a time point. Every PSP device is evaluated at every Newton iteration, about 13 µs each, whether it switches or not. A run from the FCW step until settled plus ten cycles needs about 260 reference cycles, so it would take about 13 hours a corner, against the 30 minutes that allow one run. The loop bench therefore makes the two runs that the specification allows in its place: a settling run on stand-ins fitted to the corner's own DCO and TDC runs, and a short run with every block as transistors, started in lock.

## Transistor TDC in the settling run

The settling run was first planned with only the oscillator and dividers as stand-ins and the TDC, edge blocks and ref_buf as transistors. With about 1,500 devices left, the cost per time point scales to about 120 ms from the run above, and the behavioural development run needed 44,637 time points for 261 cycles, so the estimate is about 90 minutes a corner. This was estimated, not run. The settling run now takes the TDC, the edge blocks and ref_buf as event models too (step and window from the corner's tdc runs), and joins them by digital nodes, so the time step grows between edges. The logic still sees the transistor kit cells of logic_io at every port.

## Operating point of the loop deck

The first transistor loop deck stopped in its operating point (gmin and source stepping both failed), because the ring, the latches and the flip-flops have no unique DC state. The deck now starts from zero with uic, and every supply ramps up in 5 ns through its 1 nH and 0.5 Ω, so the circuit powers up as it would on the chip.

## Loop run shorter than the settling time

The plan's loop run of about 130 reference cycles ends while the phase error after the FCW step of 1/16 is still near three TDC steps. With α = 3/32 and ρ = 1/1024 the slow pole's time constant is about 84 cycles, and the behavioural development run settled within one step 215 cycles after the step. The settling run lasts 262 cycles with the step at cycle 6, and the bench prints the largest phase error of the last ten cycles, which the row loop_settled holds below one TDC step.
