// gm_cell behavioural model
`include "disciplines.vams"

module gm_cell_model(inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0);
  inout inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0;
  electrical inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0;

  // the differential input through the poles of the transconductance and of the input admittance
  electrical gm_pole, in_pole;

  // tail_dac's fixed units, added to the code
  parameter real units0 = 15 from (0:inf);

  // odd coefficients of the transfer, each a quadratic in the tail current against code 32
  parameter real g1_0 = 0, g1_1 = 600e-6, g1_2 = 0;
  parameter real g3_0 = 0, g3_1 = 0, g3_2 = 0;
  parameter real g5_0 = 0, g5_1 = 0, g5_2 = 0;
  parameter real g7_0 = 0, g7_1 = 0, g7_2 = 0;

  // odd terms of the output current against the output voltage, each a quadratic in the tail current
  parameter real go1_0 = 0, go1_1 = 2e-6, go1_2 = 0;
  parameter real go3_0 = 0, go3_1 = 0, go3_2 = 0;
  parameter real go5_0 = 0, go5_1 = 0, go5_2 = 0;

  // cross terms of input and output swing, x{m}{n} of vd^m vod^n, each a quadratic in the tail current
  parameter real x12_0 = 0, x12_1 = 0, x12_2 = 0;
  parameter real x14_0 = 0, x14_1 = 0, x14_2 = 0;
  parameter real x21_0 = 0, x21_1 = 0, x21_2 = 0;
  parameter real x23_0 = 0, x23_1 = 0, x23_2 = 0;

  // common-mode loop conductance, linear in the tail current
  parameter real gcm_0 = 0, gcm_1 = 250e-6;

  // transconductance against frequency, Gm (1 + ta s + tb2 s^2) / (1 + tp s), each a quadratic
  // in the tail current; equal ta and tp leave it flat
  parameter real ta_0 = 1e-10, ta_1 = 0, ta_2 = 0;
  parameter real tb2_0 = 0, tb2_1 = 0, tb2_2 = 0;
  parameter real tp_0 = 1e-10, tp_1 = 0, tp_2 = 0;

  // shortest pole time constant, since a law can pass below the floor of the fits it was drawn from
  parameter real pole_min = 1e-11 from (0:inf);

  // input admittance a side, cin s + kin s^2 / (1 + tk s) of the differential input, and output
  // capacitance a side, each a quadratic in the tail current
  parameter real cin_0 = 0, cin_1 = 0, cin_2 = 0;
  parameter real kin_0 = 0, kin_1 = 0, kin_2 = 0;
  parameter real tk_0 = 1e-10, tk_1 = 0, tk_2 = 0;
  parameter real cout_0 = 0, cout_1 = 0;

  // spans of the fitted sweeps, beyond which each polynomial runs on along its tangent
  parameter real in_span = 0.3 from (0:inf);
  parameter real out_span = 0.3 from (0:inf);

  // logic threshold of the code inputs
  parameter real vbit = 0.6;
  parameter real vbit_width = 0.02 from (0:inf);

  // x^n inside +-span and its tangent beyond
  // A fitted polynomial can turn back outside its sweep, which gives the cell false operating points.
  // The power is a product, because pow() of a negative or zero base has no clean derivative.
  analog function real tangent_power;
    input x, n, span;
    real x, span, inside, below;
    integer n, k;
    begin
      inside = min(max(x, -span), span);
      below = 1;
      for (k = 1; k < n; k = k + 1)
        below = below * inside;
      tangent_power = below * inside + n * below * (x - inside);
    end
  endfunction

  real code, s, g1, g3, g5, g7, go1, go3, go5, x12, x14, x21, x23, gcm, ta, tb2, tp, cin, kin, tk, cout, vd, id, vod, vocm, io;

  analog begin
    // code from its bits
    code = 32 * 0.5 * (1 + tanh((V(c5) - vbit) / vbit_width))
      + 16 * 0.5 * (1 + tanh((V(c4) - vbit) / vbit_width))
      + 8 * 0.5 * (1 + tanh((V(c3) - vbit) / vbit_width))
      + 4 * 0.5 * (1 + tanh((V(c2) - vbit) / vbit_width))
      + 2 * 0.5 * (1 + tanh((V(c1) - vbit) / vbit_width))
      + 1 * 0.5 * (1 + tanh((V(c0) - vbit) / vbit_width));

    // tail current against code 32
    s = (units0 + code) / (units0 + 32);

    // coefficients at this tail current
    g1 = g1_0 + g1_1 * s + g1_2 * s * s;
    g3 = g3_0 + g3_1 * s + g3_2 * s * s;
    g5 = g5_0 + g5_1 * s + g5_2 * s * s;
    g7 = g7_0 + g7_1 * s + g7_2 * s * s;
    go1 = go1_0 + go1_1 * s + go1_2 * s * s;
    go3 = go3_0 + go3_1 * s + go3_2 * s * s;
    go5 = go5_0 + go5_1 * s + go5_2 * s * s;
    x12 = x12_0 + x12_1 * s + x12_2 * s * s;
    x14 = x14_0 + x14_1 * s + x14_2 * s * s;
    x21 = x21_0 + x21_1 * s + x21_2 * s * s;
    x23 = x23_0 + x23_1 * s + x23_2 * s * s;
    gcm = gcm_0 + gcm_1 * s;
    ta = ta_0 + ta_1 * s + ta_2 * s * s;
    tb2 = tb2_0 + tb2_1 * s + tb2_2 * s * s;
    tp = max(tp_0 + tp_1 * s + tp_2 * s * s, pole_min);
    cin = cin_0 + cin_1 * s + cin_2 * s * s;
    kin = kin_0 + kin_1 * s + kin_2 * s * s;
    tk = max(tk_0 + tk_1 * s + tk_2 * s * s, pole_min);
    cout = cout_0 + cout_1 * s;

    // differential output current, an odd polynomial of the input, and its cross terms with the output
    vd = V(inp, inn);
    vod = V(outp, outn);
    id = g1 * tangent_power(vd, 1, in_span) + g3 * tangent_power(vd, 3, in_span)
      + g5 * tangent_power(vd, 5, in_span) + g7 * tangent_power(vd, 7, in_span)
      + tangent_power(vd, 1, in_span) * (x12 * tangent_power(vod, 2, out_span) + x14 * tangent_power(vod, 4, out_span))
      + tangent_power(vd, 2, in_span) * (x21 * tangent_power(vod, 1, out_span) + x23 * tangent_power(vod, 3, out_span));

    // output conductance, an odd polynomial of the output, and the common-mode loop
    vocm = (V(outp) + V(outn)) / 2;
    io = go1 * tangent_power(vod, 1, out_span) + go3 * tangent_power(vod, 3, out_span)
      + go5 * tangent_power(vod, 5, out_span);
    I(outp) <+ -id + io + gcm * (vocm - V(vcm));
    I(outn) <+ id - io + gcm * (vocm - V(vcm));

    // poles, each node at 1 S: V + tau dV/dt = vd
    I(gm_pole) <+ V(gm_pole) - vd;
    I(gm_pole) <+ ddt(tp * V(gm_pole));
    I(in_pole) <+ V(in_pole) - vd;
    I(in_pole) <+ ddt(tk * V(in_pole));

    // transconductance's frequency terms, Gm ((ta - tp) s + tb2 s^2) / (1 + tp s) of vd
    // Charges keep the solver free of implicit equations when the code steps. The code steps only
    // while the inputs rest at VCM, so the charges' code terms carry next to nothing.
    I(outp) <+ -g1 * (ta - tp) / tp * (vd - V(gm_pole)) - ddt(g1 * tb2 / tp * (vd - V(gm_pole)));
    I(outn) <+ g1 * (ta - tp) / tp * (vd - V(gm_pole)) + ddt(g1 * tb2 / tp * (vd - V(gm_pole)));

    // input admittance and output capacitance
    I(inp) <+ ddt(cin * V(inp)) + ddt(kin / tk * (vd - V(in_pole)) / 2);
    I(inn) <+ ddt(cin * V(inn)) - ddt(kin / tk * (vd - V(in_pole)) / 2);
    I(outp) <+ ddt(cout * V(outp));
    I(outn) <+ ddt(cout * V(outn));
  end
endmodule
