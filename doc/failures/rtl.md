# Loop logic design failures

## Bank code registers rejected by the Yosys slang frontend

The pvt and acq registers were first written with an asynchronous reset branch and no else branch, since nothing moves them yet. `read_slang` stopped with "simple if-else pattern expected in modeling an asynchronous load on a flip-flop". An explicit hold branch was added, and the design now elaborates and maps with no latch. Because their D input is their own output, synthesis reduces both registers to the constant 16, which is correct until a sequencer drives them.

## Unknown VPA copies when reset has no falling edge

In the first run of the VPA testbench, rst_n started low at time zero, so Icarus never saw a falling edge and the rising-edge copy stayed unknown until its first clock. Every count read in the first corner was X. The testbenches now start with rst_n high and drive it low 1 ns later, and any wrapper around adpll_core must do the same, because every register uses the asynchronous reset pattern.

## Icarus crash on queues inside automatic tasks

The first decode testbench kept the expected edge positions in queues declared inside an automatic task, and `vvp` (Icarus 13) exited with a segmentation fault before printing anything. A minimal case with one queue in an automatic task crashed the same way. The testbenches use fixed arrays with a count instead, and a queue only at module scope.
