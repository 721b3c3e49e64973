`include "disciplines.vams"

// bounds the transient step to fine while v(ctl) is high and to coarse otherwise; it has no branch,
// so it loads nothing
module step_limit(ctl);
    inout ctl;
    electrical ctl;
    parameter real fine = 33e-12 from (0:inf);
    parameter real coarse = 200e-12 from (0:inf);

    analog begin
        if (V(ctl) > 0.5)
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
