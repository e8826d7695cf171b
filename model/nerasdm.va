// nerasdm behavioural model
`include "constants.vams"
`include "disciplines.vams"

module nerasdm_va(VDD, VSS, VIN, VCM, VREFP, VREFN, PD, OUT);
    inout VDD, VSS, VIN, VCM, VREFP, VREFN, PD, OUT;
    electrical VDD, VSS, VIN, VCM, VREFP, VREFN, PD, OUT;

    // internal states, each a node whose voltage is the state
    electrical ready, lagged, y, decision, delayed, z;

    // integrator
    parameter real kappa = 10e-6 from (0:inf);       // effective R C, from the ramp bench
    parameter real tau_int = 100e-9 from [1e-12:inf);  // OTA lag, from the ramp bench's reversal
    parameter real r_in = 1e6 from (0:inf);          // Rin and Rf, loading VIN and Z
    parameter real a0 = 1e4 from (1:inf);            // OTA gain, so that Y has a DC solution

    // Schmitt trigger
    parameter real delta = 0.3 from (0:inf);         // threshold distance, at S crossing VCM
    parameter real y_offset = 0;                     // centre of the two thresholds
    parameter real t_up = 200e-9 from [1e-12:inf);   // threshold to Z rising
    parameter real t_down = 200e-9 from [1e-12:inf); // threshold to Z falling
    parameter real gain = 3 from (1:inf);            // regeneration of the decision state
    parameter real tau_decision = 0.1e-9 from (0:inf);
    parameter real edge_step = 5e-9 from (0:inf);      // largest step near an edge

    // driver
    parameter real r_on_p = 2e3 from (0:inf);
    parameter real r_on_n = 2e3 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // power-down and release
    parameter real t_ready = 2e-6 from (0:inf);      // PD release to RDY
    parameter real tau_pd = 10e-9 from (0:inf);

    real supply, run, waking, enable, x, u, fold, headroom, rising, rate, select, out_level;

    analog begin
        supply = V(VDD, VSS);

        // release: RDY follows PD low after t_ready, and drops within tau_pd of PD high
        run = 0.5 * (1 - tanh((V(PD, VSS) - supply / 2) / 0.02));
        waking = 0.5 * (1 + tanh((run - V(ready)) / 0.05));
        I(ready) <+ 1e-9 * ddt(V(ready));
        I(ready) <+ 1e-9 * (waking * ln(2) / t_ready + (1 - waking) / tau_pd) * (V(ready) - run);
        enable = 0.5 * (1 + tanh((V(ready) - 0.5) / 0.02));

        // integrator with the OTA lag ahead of it
        x = V(VIN, VCM);
        I(lagged) <+ tau_int * ddt(V(lagged));
        I(lagged) <+ V(lagged) - (x + V(z, VCM));
        I(y) <+ kappa * ddt(V(y));
        I(y) <+ enable * (V(lagged) + V(y) / a0) + (1 - enable) * kappa / tau_pd * V(y);

        // decision state, regenerative, folds at y_offset +- delta
        // At fold, q*q = 1 - 1/gain and tanh(gain (q + w)) = q, so w = atanh(q)/gain - q there.
        headroom = sqrt(1 - 1 / gain);
        fold = headroom - atanh(headroom) / gain;
        u = (V(y) - y_offset) / delta;
        // Bound the step near the threshold ahead and until the delayed decision has crossed, so
        // that edges do not move with the simulator's step.
        if (abs(V(decision) * u - 1) < 0.03 || abs(V(decision)) < 0.9 || V(decision) * V(delayed) < 0 || abs(V(delayed)) < 0.3)
            $bound_step(edge_step);

        I(decision) <+ tau_decision * ddt(V(decision));
        I(decision) <+ V(decision) - (enable * tanh(gain * (V(decision) - fold * u)) - (1 - enable));

        // comparator and driver delay, one lag for each direction
        // A lag crosses its midpoint ln 2 time constants after a step.
        // The rate, not the time constant, is blended, so that the stored charge stays linear.
        rising = 0.5 * (1 + tanh((V(decision) - V(delayed)) / 0.05));
        rate = ln(2) * (rising / t_down + (1 - rising) / t_up);
        I(delayed) <+ 1e-9 * ddt(V(delayed));
        I(delayed) <+ 1e-9 * rate * (V(delayed) - V(decision));

        // driver: OUT high selects VREFN, OUT low VREFP, PD parks Z at VCM
        select = 0.5 * (1 + tanh(20 * V(delayed)));
        I(VREFP, z) <+ enable * (1 - select) * V(VREFP, z) / r_on_p;
        I(VREFN, z) <+ enable * select * V(VREFN, z) / r_on_n;
        I(VCM, z) <+ (1 - enable) * V(VCM, z) / r_on_p;
        I(z, VSS) <+ V(z, VCM) / r_in;
        I(VIN, VSS) <+ run * x / r_in;

        // output stage
        out_level = supply * select;
        I(OUT, VSS) <+ (V(OUT, VSS) - out_level) / r_out;
    end
endmodule
