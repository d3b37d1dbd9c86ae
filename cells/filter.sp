* filter

* node capacitors of both sections
* Capacitors come from scripts/filter_caps.py --input-cap 106e-15 --output-cap 93e-15 --gain 61 --trim 1.0695.
* The gain predistorts both sections for the cell's DC gain at a node. The trim scales every node so
* that the calibrated cutoff at typ is 40 MHz (doc/notes/droop_against_loss.md).
* The cmfb bench loads its nodes from these parameters too.
.param b1_cf1=2.0869p b1_cg1=0.9000p b1_cf2=0.1599p b1_cg2=0.2378p
.param b2_cf1=0.8783p b2_cg1=0.9000p b2_cf2=0.4196p b2_cg2=0.3295p

.subckt filter INP INN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS

* sections by rising f0 and Q
XB1 INP INN MIDP MIDN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1={b1_cf1} cg1={b1_cg1} cf2={b1_cf2} cg2={b1_cg2}
XB2 MIDP MIDN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1={b2_cf1} cg1={b2_cg1} cf2={b2_cf2} cg2={b2_cg2}
.ends filter
