// ----------------------------------------------------------------------
//  stepbound.va       transient step bound in periodic windows
// ----------------------------------------------------------------------
`include "disciplines.vams"

// Inside a window that opens at open and closes at close, counted from
// start in every period, the simulator's next step is at most fine, and
// elsewhere at most coarse. The defaults bound nothing. The terminal
// carries no current.
module stepbound(p);
    inout p;
    electrical p;

    (* type="instance" *) parameter real fine   = 1e-12 from (0:inf);
    (* type="instance" *) parameter real coarse = 1     from (0:inf);
    (* type="instance" *) parameter real start  = 0;
    (* type="instance" *) parameter real period = 1e-9  from (0:inf);
    (* type="instance" *) parameter real open   = 0;
    (* type="instance" *) parameter real close  = 0;

    real elapsed, phase;

    analog begin
        elapsed = $abstime - start;
        phase   = elapsed - period * floor(elapsed / period);
        if (elapsed >= 0 && phase >= open && phase < close)
            $bound_step(fine);
        else
            $bound_step(coarse);
        I(p) <+ 0;
    end
endmodule
