* filter

* node capacitors of both sections
* Capacitors come from scripts/filter_caps.py --input-cap 106e-15 --output-cap 93e-15 --gain 200 --trim 1.069.
* The gain sets how far both sections are predistorted for the cells' loss, and 200 centres the
* group-delay deviation of the five corners. The trim scales every node so that the calibrated cutoffs
* of the five corners lie within 2% of 40 MHz (note Cascode bias over supply).
* The cmfb bench loads its nodes from these parameters too.
.param b1_cf1=2.0938p b1_cg1=0.9000p b1_cf2=0.1500p b1_cg2=0.2343p
.param b2_cf1=0.8895p b2_cg1=0.9000p b2_cf2=0.4017p b2_cg2=0.3232p

.subckt filter INP INN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS

* sections by rising f0 and Q
XB1 INP INN MIDP MIDN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1={b1_cf1} cg1={b1_cg1} cf2={b1_cf2} cg2={b1_cg2}
XB2 MIDP MIDN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1={b2_cf1} cg1={b2_cg1} cf2={b2_cf2} cg2={b2_cg2}
.ends filter
