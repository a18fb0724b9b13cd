`include "disciplines.vams"
`include "constants.vams"

module vco_band(vp, vn, vdac, band4, band3, band2, band1, band0, div, clk_logic, phase, ferr, vdd, vss);
inout vp, vn, vdac, band4, band3, band2, band1, band0, div, clk_logic, phase, ferr, vdd, vss;
electrical vp, vn, vdac, band4, band3, band2, band1, band0, div, clk_logic, phase, ferr, vdd, vss;
electrical theta;

// oscillator fit
(* type="instance" *) parameter real f0 = 5.0e9 from (0:inf);
(* type="instance" *) parameter real kdac = 49e6;
(* type="instance" *) parameter real kdac2 = 0;
(* type="instance" *) parameter real kvp = 200e6;
(* type="instance" *) parameter real kcm = 0;
(* type="instance" *) parameter real vdac0 = 0.725;
(* type="instance" *) parameter real vcm0 = 0.8;
(* type="instance" *) parameter real f_nom = 5.0e9 from (0:inf);

// bank: 1/f^2 rises by band_slope a band from band_fit, where the tank runs at f0
(* type="instance" *) parameter real band_fit = 16 from [0:31];
(* type="instance" *) parameter real band_slope = 0;
(* type="instance" *) parameter real v_width = 20e-3 from (0:inf);

// divider outputs
(* type="instance" *) parameter real t_edge = 40e-12 from (0:inf);
(* type="instance" *) parameter real t_delay = 0 from [0:inf);
(* type="instance" *) parameter real t_logic = 50e-12 from [0:inf);
(* type="instance" *) parameter real phi0 = 0;
(* type="instance" *) parameter real r_out = 200 from (0:inf);
(* type="instance" *) parameter real c_out = 2e-15 from (0:inf);

// time step on output edges, scale of the phase integrator
(* type="instance" *) parameter real t_step = 4e-12 from (0:inf);
(* type="instance" *) parameter real c_theta = 1e-9 from (0:inf);

real step, band, threshold, f_bank, vd, vc, f_osc, f_div, f_logic, cycles, psi_div, psi_logic, offset;
real a_div, a_logic, w_div, w_logic, window, half, since, bound;

analog begin
    threshold = 0.5*V(vdd, vss);
    band = 16*0.5*(1 + tanh((V(band4, vss) - threshold)/v_width)) + 8*0.5*(1 + tanh((V(band3, vss) - threshold)/v_width))
        + 4*0.5*(1 + tanh((V(band2, vss) - threshold)/v_width)) + 2*0.5*(1 + tanh((V(band1, vss) - threshold)/v_width))
        + 0.5*(1 + tanh((V(band0, vss) - threshold)/v_width));
    f_bank = 1/sqrt(1/(f0*f0) + band_slope*(band - band_fit));

    vd = V(vdac, vss) - vdac0;
    vc = 0.5*(V(vp, vss) + V(vn, vss)) - vcm0;
    f_osc = f_bank + kdac*vd + kdac2*vd*vd + kvp*V(vp, vn) + kcm*vc;

    // excess phase in radians
    // the operating point sees no ddt(), so theta is held at zero there and integrates
    // only once time has advanced
    I(theta) <+ ddt(c_theta*V(theta));
    if ($abstime > 0)
        I(theta) <+ -c_theta*`M_TWO_PI*(f_osc - f_nom);
    else
        I(theta) <+ V(theta);

    // divider phases
    // the nominal part is reduced to one clk_logic cycle to keep the sine precise in long
    // runs. Both delays use the present frequency, so they are exact time delays while the
    // frequency is constant.
    f_div = f_nom/32;
    f_logic = f_nom/64;
    cycles = f_logic*$abstime;
    cycles = cycles - floor(cycles);
    offset = V(theta)/32 + phi0 - `M_TWO_PI*f_osc/32*t_delay;
    psi_div = 2*`M_TWO_PI*cycles + offset;
    psi_logic = `M_TWO_PI*cycles + 0.5*(offset - `M_TWO_PI*f_osc/32*t_logic);

    // edge slopes: ln(9) spans 10 to 90 % of tanh
    a_div = ln(9)/(`M_TWO_PI*f_div*t_edge);
    a_logic = ln(9)/(`M_TWO_PI*f_logic*t_edge);
    w_div = 0.5*(1 + tanh(a_div*sin(psi_div)));
    w_logic = 0.5*(1 + tanh(a_logic*sin(psi_logic)));

    // outputs through r_out, pull-up from vdd and pull-down to vss
    I(vdd, div) <+ w_div*V(vdd, div)/r_out;
    I(div, vss) <+ (1 - w_div)*V(div, vss)/r_out + ddt(c_out*V(div, vss));
    I(vdd, clk_logic) <+ w_logic*V(vdd, clk_logic)/r_out;
    I(clk_logic, vss) <+ (1 - w_logic)*V(clk_logic, vss)/r_out + ddt(c_out*V(clk_logic, vss));

    // time step bound
    // the loads on div and clk_logic hold too little charge for the truncation error control
    // to see their edges. The step is held to t_step within two edge times of every edge,
    // and elsewhere it may reach the next such window less 10 % in case the frequency rises.
    step = t_step;
    window = 2*t_edge;
    half = 16/f_osc;
    cycles = psi_div/`M_PI;
    since = (cycles - floor(cycles))*half;
    bound = (since < window || half - since < window) ? step : 0.9*(half - since) - window;
    half = 32/f_osc;
    cycles = psi_logic/`M_PI;
    since = (cycles - floor(cycles))*half;
    bound = min(bound, (since < window || half - since < window) ? step : 0.9*(half - since) - window);
    $bound_step(max(bound, step));

    // measurement outputs: radians and MHz
    V(phase, vss) <+ V(theta);
    V(ferr, vss) <+ 1e-6*(f_osc - f_nom);
end

endmodule
