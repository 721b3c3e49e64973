`include "disciplines.vams"

// bounds the transient step to fine from start to stop and to coarse elsewhere; ahead of start the
// step is also held to the time left, so the fine steps begin near start without a breakpoint, after
// two or three rejected points; the device has no branch and loads nothing
module step_window(p);
    inout p;
    electrical p;
    (* type="instance" *) parameter real start = 0 from [0:inf);
    (* type="instance" *) parameter real stop = 0 from [0:inf);
    parameter real fine = 33e-12 from (0:inf);
    parameter real coarse = 200e-12 from (0:inf);

    analog begin
        if ($abstime < start)
            $bound_step(min(coarse, max(fine, start - $abstime)));
        else if ($abstime <= stop)
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
