// Step governor for the settling run

`include "disciplines.vams"

// Bound the time step to fine before start, while any sensed net lies inside its window, from
// share x supply to (1 - share) x supply, or while the flag is above half the supply, and to
// coarse otherwise.
// A net whose relaxed parameter is 1 asks only for the middle bound while s1 lies below half the
// supply, and so does a flag between a quarter and half the supply. The loop senses its reference
// on s1 and so steps through the falling edges of the DTC chain at the middle bound. The bound is
// not called medium because that is a keyword of Verilog-AMS.
// The governor only reads its nets and drives no current into them.
module step_governor(s1, s2, s3, s4, s5, s6, s7, flag);
    inout s1, s2, s3, s4, s5, s6, s7, flag;
    electrical s1, s2, s3, s4, s5, s6, s7, flag;
    parameter real supply = 0.7 from (0:inf);
    parameter real fine = 2e-12 from (0:inf);
    parameter real coarse = 20e-12 from (0:inf);
    parameter real middle = coarse from (0:inf);
    parameter real share1 = 0.3 from [0:0.5];
    parameter real share2 = 0.3 from [0:0.5];
    parameter real share3 = 0.3 from [0:0.5];
    parameter real share4 = 0.3 from [0:0.5];
    parameter real share5 = 0.3 from [0:0.5];
    parameter real share6 = 0.3 from [0:0.5];
    parameter real share7 = 0.3 from [0:0.5];
    parameter integer relaxed2 = 0 from [0:1];
    parameter integer relaxed3 = 0 from [0:1];
    parameter integer relaxed4 = 0 from [0:1];
    parameter integer relaxed5 = 0 from [0:1];
    parameter integer relaxed6 = 0 from [0:1];
    parameter integer relaxed7 = 0 from [0:1];
    parameter real start = 0 from [0:inf);

    integer low, tight, loose;

    analog function integer inside;
        input level, share, supply;
        real level, share, supply;
        inside = level > share * supply && level < (1 - share) * supply;
    endfunction

    analog begin
        low = V(s1) < supply / 2;
        tight = $abstime < start || V(flag) > supply / 2 || inside(V(s1), share1, supply);
        loose = V(flag) > supply / 4;

        // sort the windows of s2 to s7
        if (inside(V(s2), share2, supply)) begin
            if (relaxed2 && low) loose = 1; else tight = 1;
        end
        if (inside(V(s3), share3, supply)) begin
            if (relaxed3 && low) loose = 1; else tight = 1;
        end
        if (inside(V(s4), share4, supply)) begin
            if (relaxed4 && low) loose = 1; else tight = 1;
        end
        if (inside(V(s5), share5, supply)) begin
            if (relaxed5 && low) loose = 1; else tight = 1;
        end
        if (inside(V(s6), share6, supply)) begin
            if (relaxed6 && low) loose = 1; else tight = 1;
        end
        if (inside(V(s7), share7, supply)) begin
            if (relaxed7 && low) loose = 1; else tight = 1;
        end

        if (tight)
            $bound_step(fine);
        else if (loose)
            $bound_step(middle);
        else
            $bound_step(coarse);
    end
endmodule
