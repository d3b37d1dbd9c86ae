// cal_sar for ngspice d_cosim
`timescale 1ps / 1ps

module cal_sar_cosim (
    input  wire [10:0] inputs,
    output wire [12:0] outputs
);

  cal_sar core (
      .clk    (inputs[10]),
      .rst_n  (inputs[9]),
      .en     (inputs[8]),
      .cmp    (inputs[7]),
      .load   (inputs[6]),
      .code_in(inputs[5:0]),
      .code   (outputs[12:7]),
      .done   (outputs[6]),
      .aen    (outputs[5]),
      .rep_rst(outputs[4]),
      .rep_ofs(outputs[3]),
      .rep_int(outputs[2]),
      .cmp_smp(outputs[1]),
      .cmp_clk(outputs[0])
  );

endmodule
