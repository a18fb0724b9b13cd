`include "disciplines.vams"
`include "constants.vams"

module pump(up, dn, off, vp, vn, vdd, vss);
inout up, dn, off, vp, vn, vdd, vss;
electrical up, dn, off, vp, vn, vdd, vss;
electrical lone_state;

// differential currents at vp = vn
(* type="instance" *) parameter real i_up = 200e-6 from (0:inf);
(* type="instance" *) parameter real i_dn = 200e-6 from (0:inf);

// charge gain of a short lone pulse
(* type="instance" *) parameter real gain_small = 1 from (0:inf);
(* type="instance" *) parameter real t_small = 100e-12 from (0:inf);

// compliance
(* type="instance" *) parameter real clamp_up = 0.5 from (0:inf);
(* type="instance" *) parameter real soft_up = 0.05 from (0:inf);
(* type="instance" *) parameter real clamp_dn = 0.5 from (0:inf);
(* type="instance" *) parameter real soft_dn = 0.05 from (0:inf);

(* type="instance" *) parameter real v_width = 20e-3 from (0:inf);
(* type="instance" *) parameter real c_state = 1e-12 from (0:inf);

real threshold, u, d, h, vd, fit_up, fit_dn, lone, current;

analog begin
    threshold = 0.5*V(vdd, vss);
    u = 0.5*(1 + tanh((V(up, vss) - threshold)/v_width));
    d = 0.5*(1 + tanh((V(dn, vss) - threshold)/v_width));
    h = 0.5*(1 + tanh((V(off, vss) - threshold)/v_width));
    vd = V(vp, vn);

    // logistic compliance, 1 at vp = vn
    fit_up = (1 + limexp(-clamp_up/soft_up))/(1 + limexp((vd - clamp_up)/soft_up));
    fit_dn = (1 + limexp(-clamp_dn/soft_dn))/(1 + limexp((-vd - clamp_dn)/soft_dn));

    // lone pulse state: rises towards 1 with t_small while one output is on alone
    lone = abs(u - d);
    I(lone_state) <+ ddt(c_state*V(lone_state));
    I(lone_state) <+ -c_state*(lone - V(lone_state))/t_small;

    // current into vp, out of vn
    current = (i_up*u*fit_up - i_dn*d*fit_dn)*(1 + (gain_small - 1)*(1 - V(lone_state)))*(1 - h);
    I(vp, vss) <+ -current;
    I(vn, vss) <+ current;
end

endmodule
