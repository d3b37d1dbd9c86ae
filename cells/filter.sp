* filter
.subckt filter INP INN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS

* sections by rising f0 and Q
* Capacitors come from scripts/filter_caps.py --input-cap 45e-15 --output-cap 49e-15 --gain 32 --trim 1.1095.
* The gain predistorts both sections for the cell's DC gain at a node. The trim scales every node so
* that the calibrated cutoffs of the ac bench at the four corners (40.5 to 43.3 MHz at trim 1.0587)
* centre on 40 MHz.
XB1 INP INN MIDP MIDN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=2.342p cg1=0.880p cf2=0.469p cg2=0.251p
XB2 MIDP MIDN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=1.271p cg1=0.503p cf2=0.750p cg2=0.350p
.ends filter
