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

  // odd terms of the output current against the output voltage, each a quadratic in the tail current
  parameter real go1_0 = 0, go1_1 = 2e-6, go1_2 = 0;
  parameter real go3_0 = 0, go3_1 = 0, go3_2 = 0;
  parameter real go5_0 = 0, go5_1 = 0, go5_2 = 0;

  // common-mode loop conductance, linear in the tail current
  parameter real gcm_0 = 0, gcm_1 = 250e-6;

  // input and output capacitance a side
  parameter real cin = 0 from [0:inf);
  parameter real cout = 0 from [0:inf);

  // excess phase of the transconductance, as a lead time constant
  parameter real tlead = 0;

  // logic threshold of the code inputs
  parameter real vbit = 0.6;
  parameter real vbit_width = 0.02 from (0:inf);

  real code, s, g1, g3, g5, g7, go1, go3, go5, gcm, vd, id, vod, vocm, io;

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
    gcm = gcm_0 + gcm_1 * s;

    // differential output current, an odd polynomial of the input
    vd = V(inp, inn);
    id = g1 * vd + g3 * pow(vd, 3) + g5 * pow(vd, 5) + g7 * pow(vd, 7);

    // output conductance, an odd polynomial of the output, and the common-mode loop
    vod = V(outp, outn);
    vocm = (V(outp) + V(outn)) / 2;
    io = go1 * vod + go3 * pow(vod, 3) + go5 * pow(vod, 5);
    I(outp) <+ -id + io + gcm * (vocm - V(vcm));
    I(outn) <+ id - io + gcm * (vocm - V(vcm));

    // excess phase as a lead charge
    // A charge keeps the solver free of an implicit equation when the code steps. The code steps
    // only while the inputs rest at VCM, so the charge's code term carries nothing.
    I(outp) <+ -ddt(tlead * g1 * vd);
    I(outn) <+ ddt(tlead * g1 * vd);

    // input and output capacitance
    I(inp) <+ cin * ddt(V(inp));
    I(inn) <+ cin * ddt(V(inn));
    I(outp) <+ cout * ddt(V(outp));
    I(outn) <+ cout * ddt(V(outn));
  end
endmodule
