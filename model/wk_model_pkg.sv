`timescale 1ns / 1ps

package wk_model_pkg;

    // integration step of every analog block
    localparam real STEP_NS = 0.05;

    // A value the fits give has no default, so a missing plusarg stops the run.
    function automatic real fitted(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "no value for +%s", name);
        return value;
    endfunction

    // first-order approach with a time constant, one step long
    function automatic real settle(real from, real target, real tau_ns);
        return target + (from - target) * $exp(-STEP_NS / tau_ns);
    endfunction

endpackage
