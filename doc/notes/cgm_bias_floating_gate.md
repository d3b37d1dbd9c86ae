# cgm_bias: floating mirror gate

The first netlist of cgm_bias tied the drain of the degenerated NMOS to a separate node instead of the PMOS gate line, so the PMOS mirror had no diode and VBP floated. The three start-up cases of benches/bias_startup.sp then settled at three different currents (13.6, 17.9 and 28.9 uA at typ) and drifted slowly, which is the sign of a node without a DC path rather than of a second operating point. The degenerated NMOS and the diode PMOS now share VBP, and all three cases settle to the same 10.0 uA within 6 ns.
