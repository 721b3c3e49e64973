# Co-simulation failures

## One input vector of 35 bits hangs the Icarus shim

The wrapper first had one input vector for ckr, ckv8, vpa_q and tdc_q (35 bits). With ngspice 45 and simulation="ivlng", a deck with a 33-bit input port never left its first time step, while 32 bits worked. The shim keeps each port's value in one 32-bit word, so a wider port cannot be carried. The inputs are now split into count_in[4:0] (ckr, ckv8, vpa_q) and tdc_in[29:0], declared in that order. Verilator 5.046 keeps the same order in its generated header, so the wrapper has the same shape under vlnggen.

## A second Icarus instance in one ngspice run crashes

The behavioural stand-ins were first planned as Verilog in a second d_cosim instance. Two ivlng instances in one run ended in a segmentation fault, and pointing the second at a copy of libvvp.so through lib_args ended in an abort, because libvvp and the shim keep global state, so one process runs one Icarus simulation. The stand-ins are therefore XSPICE primitives (d_osc, d_inverter, d_dff and gates), which are event-driven and place every edge at its computed time.

## d_cosim outputs arrived 1 ns late

The first run of logic_io showed every logic output 1 ns after the event that caused it. The d_cosim model has its own delay parameter, 1 ns by default, in addition to the bridge delays. The model now sets delay=20p.

## The kit buffers set the cost of every time step

A first smoke test of logic_io (60 sg13g2_buf_1, 240 PSP devices) with a 10 ps print step took 2 minutes for 200 ns, and in a 50 ns run without the logic 31 of 35 seconds went to loading the devices (about 13 µs a device evaluation). The print step had also become the maximum step. The behavioural loop therefore joins the stand-ins by digital nodes, so the analog time step grows between the edges of the logic's ports, and it uses a 1 ns print step. The d_osc edges are events and do not depend on the time step.

## A stopped logic simulation does not stop ngspice

A $fatal in the wrapper (a missing or garbled preset file) ends the Icarus simulation, but ngspice finishes the transient with the logic outputs frozen. cosim.check_log raises on the FATAL line of the ngspice log, and every run that reads a trace must call it.

## A step of 1/16 in FCW takes 215 cycles to settle

In the behavioural loop (benches/dev/run_loop_behavioural.py, DCO table f = 590 MHz + 0.2 MHz per trk code, regT 250, τ 112 ps), the step from FCW 12 − 1/16 to 12 raised PHE to 0.59 periods (8.8 TDC steps) 27 cycles after the step. PHE stayed within one TDC step only from 215 cycles after the step, and trk then held 50, the code for 600 MHz. The step is 15.6 trk codes, and with α = 3/32 and ρ = 1/1024 the slow closed-loop pole has a time constant near 84 cycles (ln 8.8 × 84 ≈ 183 cycles after the peak), so the logic behaves as designed. A loop run of about 130 cycles after such a step will not show PHE within one step. It needs about 230 cycles, or a smaller step. The run took 518 s of CPU for 261 reference cycles.
