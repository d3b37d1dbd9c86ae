* filter
.subckt filter INP INN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS

* sections by rising f0 and Q
XB1 INP INN MIDP MIDN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=2.2p cg1=0.4p cf2=0.5p cg2=0.2p
XB2 MIDP MIDN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS biquad cf1=1.2p cg1=0.3p cf2=0.7p cg2=0.2p
.ends filter
