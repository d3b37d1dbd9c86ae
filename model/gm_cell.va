// gm_cell behavioural model
`include "disciplines.vams"

module gm_cell_model(inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0);
  inout inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0;
  electrical inp, inn, outp, outn, vcm, c5, c4, c3, c2, c1, c0;

  // transconductance at code 32 and its law against the tail current
  parameter real g1 = 100e-6 from (0:inf);
  parameter real units0 = 15 from (0:inf);
  parameter real gm_power = 1.0;
  parameter real range_power = 0.5;

  // odd terms of the transfer, per V^2, V^4 and V^6 at code 32
  parameter real a3 = 0;
  parameter real a5 = 0;
  parameter real a7 = 0;

  // output conductance a side and its law, common-mode loop conductance
  parameter real gout = 1e-6 from [0:inf);
  parameter real gout_power = 1.0;
  parameter real gcm = 1e-3 from [0:inf);

  // input and output capacitance a side
  parameter real cin = 0 from [0:inf);
  parameter real cout = 0 from [0:inf);

  // logic threshold of the code inputs
  parameter real vbit = 0.6;
  parameter real vbit_width = 0.02 from (0:inf);

  real tail_units, scale, gm, stretch, x, id, vod, vocm, go;

  analog begin
    // tail units from the code bits
    tail_units = units0
      + 32 * 0.5 * (1 + tanh((V(c5) - vbit) / vbit_width))
      + 16 * 0.5 * (1 + tanh((V(c4) - vbit) / vbit_width))
      + 8 * 0.5 * (1 + tanh((V(c3) - vbit) / vbit_width))
      + 4 * 0.5 * (1 + tanh((V(c2) - vbit) / vbit_width))
      + 2 * 0.5 * (1 + tanh((V(c1) - vbit) / vbit_width))
      + 1 * 0.5 * (1 + tanh((V(c0) - vbit) / vbit_width));
    scale = tail_units / (units0 + 32);

    // Gm and the input range follow the tail current
    gm = g1 * pow(scale, gm_power);
    stretch = pow(scale, range_power);
    go = gout * pow(scale, gout_power);

    // differential output current, an odd polynomial of the input
    x = V(inp, inn) / stretch;
    id = gm * stretch * (x + a3 * pow(x, 3) + a5 * pow(x, 5) + a7 * pow(x, 7));

    // output conductance to the output common mode, and the common-mode loop
    vod = V(outp, outn);
    vocm = (V(outp) + V(outn)) / 2;
    I(outp) <+ -id + go * vod / 2 + gcm * (vocm - V(vcm));
    I(outn) <+ id - go * vod / 2 + gcm * (vocm - V(vcm));

    // input and output capacitance
    I(inp) <+ cin * ddt(V(inp));
    I(inn) <+ cin * ddt(V(inn));
    I(outp) <+ cout * ddt(V(outp));
    I(outn) <+ cout * ddt(V(outn));
  end
endmodule
