# ac bench: time step too small at the reset edge

With the second cmp_front, the search transient of the ac bench for trial code 16 stopped at 63.3 ns, just after REP_RST fell, with "Timestep too small" on node vref. The same circuit ran through with `option method=trap` or with `option rshunt=1e12`. The cause is a node that only capacitors and off switches hold, such as the cmp_front plates between their switch phases, which leaves the Jacobian nearly singular at a hard edge. Every simulation now runs with rshunt=1e12 in the [spice] options of signoff/majolica.toml. The 1 TOhm shunts draw well under 1 nA in all, against the 2 uA power-down row.
