* filter
.subckt filter INP INN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS

* sections by rising f0 and Q
* Capacitors come from scripts/filter_caps.py --input-cap 45e-15 --output-cap 49e-15 --gain 32 --trim 1.0587.
* The gain predistorts both sections for the cell's DC gain at a node, and the trim scales every
* node by the calibrated cutoff of the ac bench at typ, which holds the replica's droop.
XB1 INP INN MIDP MIDN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=2.228p cg1=0.840p cf2=0.437p cg2=0.240p
XB2 MIDP MIDN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=1.206p cg1=0.480p cf2=0.704p cg2=0.334p
.ends filter
