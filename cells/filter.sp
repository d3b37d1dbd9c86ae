* filter
.subckt filter INP INN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS

* sections by rising f0 and Q
* Capacitors come from scripts/filter_caps.py --input-cap 45e-15 --output-cap 49e-15 --trim 1.0587.
* The trim scales every node by the calibrated cutoff of the ac bench at typ (42.35 MHz at trim 1),
* which holds the replica's droop and the filter's finite gain.
XB1 INP INN MIDP MIDN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=2.241p cg1=0.845p cf2=0.414p cg2=0.232p
XB2 MIDP MIDN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=1.233p cg1=0.489p cf2=0.657p cg2=0.318p
.ends filter
