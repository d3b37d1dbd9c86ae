// gm_cell behavioural model
`include "disciplines.vams"

module gm_cell_model(inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0);
  inout inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0;
  electrical inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0;

  // tail_dac's fixed units, added to the code
  parameter real units0 = 15 from (0:inf);

  // odd coefficients of the transfer, each a quadratic in the tail current against code 32
  parameter real g1_0 = 0, g1_1 = 600e-6, g1_2 = 0;
  parameter real g3_0 = 0, g3_1 = 0, g3_2 = 0;
  parameter real g5_0 = 0, g5_1 = 0, g5_2 = 0;
  parameter real g7_0 = 0, g7_1 = 0, g7_2 = 0;

  // output conductance a side and common-mode loop conductance, linear in the tail current
  parameter real gout_0 = 0, gout_1 = 4e-6;
  parameter real gcm_0 = 0, gcm_1 = 250e-6;

  // input and output capacitance a side
  parameter real cin = 0 from [0:inf);
  parameter real cout = 0 from [0:inf);

  // logic threshold of the code inputs
  parameter real vbit = 0.6;
  parameter real vbit_width = 0.02 from (0:inf);

  real code, s, g1, g3, g5, g7, gout, gcm, vd, id, vod, vocm;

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
    gout = gout_0 + gout_1 * s;
    gcm = gcm_0 + gcm_1 * s;

    // differential output current, an odd polynomial of the input
    vd = V(inp, inn);
    id = g1 * vd + g3 * pow(vd, 3) + g5 * pow(vd, 5) + g7 * pow(vd, 7);

    // output conductance to the output common mode, and the common-mode loop
    vod = V(outp, outn);
    vocm = (V(outp) + V(outn)) / 2;
    I(outp) <+ -id + gout * vod / 2 + gcm * (vocm - V(vcm));
    I(outn) <+ id - gout * vod / 2 + gcm * (vocm - V(vcm));

    // input and output capacitance
    I(inp) <+ cin * ddt(V(inp));
    I(inn) <+ cin * ddt(V(inn));
    I(outp) <+ cout * ddt(V(outp));
    I(outn) <+ cout * ddt(V(outn));
  end
endmodule
