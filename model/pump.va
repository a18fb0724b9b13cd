`include "disciplines.vams"
`include "constants.vams"

module pump(up, dn, off, vp, vn, vdd, vss);
inout up, dn, off, vp, vn, vdd, vss;
electrical up, dn, off, vp, vn, vdd, vss;
electrical lone_state, lone_sign, last_sign;

// differential currents at vp = vn
(* type="instance" *) parameter real i_up = 200e-6 from (0:inf);
(* type="instance" *) parameter real i_dn = 200e-6 from (0:inf);

// charge gain of a short lone pulse after one of the other sense, as with alternating leads
(* type="instance" *) parameter real gain_small = 1 from (0:inf);
(* type="instance" *) parameter real t_small = 100e-12 from (0:inf);
// and after one of the same sense or none, as with held leads
(* type="instance" *) parameter real gain_same = 1 from (0:inf);
(* type="instance" *) parameter real t_same = 100e-12 from (0:inf);
(* type="instance" *) parameter real t_sign = 2e-12 from (0:inf);
(* type="instance" *) parameter real t_forget = 1e-6 from (0:inf);

// compliance
(* type="instance" *) parameter real clamp_up = 0.5 from (0:inf);
(* type="instance" *) parameter real soft_up = 0.05 from (0:inf);
(* type="instance" *) parameter real clamp_dn = 0.5 from (0:inf);
(* type="instance" *) parameter real soft_dn = 0.05 from (0:inf);

(* type="instance" *) parameter real v_width = 20e-3 from (0:inf);
(* type="instance" *) parameter real c_state = 1e-12 from (0:inf);

real threshold, u, d, h, vd, fit_up, fit_dn, lone, sense, other, gain, t_lone, current;

analog begin
    threshold = 0.5*V(vdd, vss);
    u = 0.5*(1 + tanh((V(up, vss) - threshold)/v_width));
    d = 0.5*(1 + tanh((V(dn, vss) - threshold)/v_width));
    h = 0.5*(1 + tanh((V(off, vss) - threshold)/v_width));
    vd = V(vp, vn);

    // logistic compliance, 1 at vp = vn
    fit_up = (1 + limexp(-clamp_up/soft_up))/(1 + limexp((vd - clamp_up)/soft_up));
    fit_dn = (1 + limexp(-clamp_dn/soft_dn))/(1 + limexp((-vd - clamp_dn)/soft_dn));

    // lone_sign follows the sense of a lone pulse while it lasts and last_sign copies it between
    // pulses, so during a pulse last_sign holds the sense of the one before
    sense = u - d;
    lone = abs(sense);
    I(lone_sign) <+ ddt(c_state*V(lone_sign));
    I(lone_sign) <+ -c_state*(lone*(sense - V(lone_sign))/t_sign - V(lone_sign)/t_forget);
    I(last_sign) <+ ddt(c_state*V(last_sign));
    I(last_sign) <+ -c_state*((1 - lone)*(V(lone_sign) - V(last_sign))/t_sign - V(last_sign)/t_forget);
    other = 0.5*(-sense*V(last_sign) + sqrt(pow(sense*V(last_sign), 2) + 1e-4));
    gain = gain_same + (gain_small - gain_same)*other;
    t_lone = t_same + (t_small - t_same)*other;

    // lone pulse state: rises towards 1 while one output is on alone
    I(lone_state) <+ ddt(c_state*V(lone_state));
    I(lone_state) <+ -c_state*(lone - V(lone_state))/t_lone;

    // current into vp, out of vn; with both outputs on the two paths carry their mean, and their
    // difference grows in as a lone pulse lasts
    current = (0.5*(i_up + i_dn)*(u*fit_up - d*fit_dn)
        + lone*V(lone_state)*0.5*(i_up - i_dn)*(u*fit_up + d*fit_dn))*(1 + (gain - 1)*(1 - V(lone_state)))*(1 - h);
    I(vp, vss) <+ -current;
    I(vn, vss) <+ current;
end

endmodule
