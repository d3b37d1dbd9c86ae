* biquad
.subckt biquad INP INN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS cf1=2.2p cg1=0.4p cf2=0.5p cg2=0.2p

* input, integrators and damping
XGI INP INN N1P N1N N1P N1N VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XG1 OUTP OUTN N1N N1P N1N N1P VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XG2 N1P N1N OUTP OUTN OUTP OUTN VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XGR OUTP OUTN OUTN OUTP OUTN OUTP VCM VBN VBP VBC EN ENB VDD VSS gm_cell

* node 1 capacitors
* cap_cmim at 1.5 fF/um2, drawn square; the caps to VSS give the CM loop its dominant pole
XC1 N1P N1N cap_cmim w={sqrt(cf1/1.5e-3)} l={sqrt(cf1/1.5e-3)}
XC1P N1P VSS cap_cmim w={sqrt(cg1/1.5e-3)} l={sqrt(cg1/1.5e-3)}
XC1N N1N VSS cap_cmim w={sqrt(cg1/1.5e-3)} l={sqrt(cg1/1.5e-3)}

* node 2 capacitors
XC2 OUTP OUTN cap_cmim w={sqrt(cf2/1.5e-3)} l={sqrt(cf2/1.5e-3)}
XC2P OUTP VSS cap_cmim w={sqrt(cg2/1.5e-3)} l={sqrt(cg2/1.5e-3)}
XC2N OUTN VSS cap_cmim w={sqrt(cg2/1.5e-3)} l={sqrt(cg2/1.5e-3)}

* wiring estimates
XW1P N1P VSS cparasitic c=20f
XW1N N1N VSS cparasitic c=20f
XW2P OUTP VSS cparasitic c=20f
XW2N OUTN VSS cparasitic c=20f
.ends biquad
