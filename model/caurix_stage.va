// caurix_stage: one common-emitter stage as a hybrid-pi about its bias
// Every value is fitted per corner by model/characterise.tcl.

`include "constants.vams"
`include "disciplines.vams"

module caurix_stage(c, b, e);
    inout c, b, e;
    electrical c, b, e;
    electrical ci, bi, ei, drive;

    // bias
    parameter real ic0 = 1e-3 from (0:inf);
    parameter real vbe0 = 0.85;
    parameter real n = 1.0 from (0:inf);
    parameter real bf = 500 from (0:inf);

    // access resistances
    parameter real rb = 10 from (0:inf);
    parameter real re = 1 from (0:inf);
    parameter real rc = 1 from (0:inf);

    // capacitances
    parameter real cpi = 50e-15 from [0:inf);
    parameter real cmu = 10e-15 from [0:inf);
    parameter real ccs = 5e-15 from [0:inf);

    // transit delay of the collector current
    parameter real tau = 0.2e-12 from [0:inf);

    // saturation resistance of the collector knee
    parameter real rsat = 7.5 from (0:inf);

    real vt, iforward, ic, ib;

    analog begin
        vt = n*$vt;

        // drive: vbe through a first-order lag of tau
        I(drive) <+ V(drive) - V(bi, ei);
        I(drive) <+ tau*ddt(V(drive));

        // The collector current bends over below a knee of vt + rsat*iforward,
        // so a hard-driven stage saturates and its output levels off near
        // what the supply allows. Above the knee it is the plain exponential.
        // The knee is taken across the terminals, because rc and re are fitted
        // at 79 GHz, and at slow their drop alone would put it above the
        // transistors' knee at DC.
        iforward = ic0*limexp((V(drive) - vbe0)/vt);
        ic = iforward*tanh(V(c, e)/(vt + rsat*iforward));
        ib = ic0/bf*limexp((V(bi, ei) - vbe0)/vt);

        // intrinsic device
        I(ci, ei) <+ ic;
        I(bi, ei) <+ ib + cpi*ddt(V(bi, ei));
        I(bi, ci) <+ cmu*ddt(V(bi, ci));

        // access resistances
        I(b, bi) <+ V(b, bi)/rb;
        I(ei, e) <+ V(ei, e)/re;
        I(c, ci) <+ V(c, ci)/rc;

        // collector to substrate, which the stage's emitter carries
        I(c, e) <+ ccs*ddt(V(c, e));

        // noise
        I(ci, ei) <+ white_noise(2*`P_Q*abs(ic), "collector shot");
        I(bi, ei) <+ white_noise(2*`P_Q*ib, "base shot");
        I(b, bi) <+ white_noise(4*`P_K*$temperature/rb, "rb");
        I(ei, e) <+ white_noise(4*`P_K*$temperature/re, "re");
        I(c, ci) <+ white_noise(4*`P_K*$temperature/rc, "rc");
    end
endmodule
