// comparator behavioural model
`include "disciplines.vams"

module comparator_model(inp, inn, thp, thn, out, vdd);
  inout inp, inn, thp, thn, out, vdd;
  electrical inp, inn, thp, thn, out, vdd;

  // input-referred offset, and the input step that takes the output across the supply
  parameter real vos = 0;
  parameter real vsharp = 10e-6 from (0:inf);

  analog begin
    // high when the input difference exceeds the threshold by the offset
    V(out) <+ V(vdd) * 0.5 * (1 + tanh((V(inp, inn) - V(thp, thn) - vos) / vsharp));
  end
endmodule
