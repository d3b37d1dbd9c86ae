* gm_cell model at a fixed code
* Stands in for gm_cell in the filter's own netlists, so that the model filter has the filter's
* capacitors. The code comes from the deck's bit5 to bit0 parameters, and the bias and enable
* ports are left unused.
.subckt gm_cell INP INN OUTP OUTN CMSP CMSN VCM VBN VBP VBC EN ENB VDD VSS
NCELL INP INN OUTP OUTN VCM B5 B4 B3 B2 B1 B0 gm_fit
VB5 B5 VSS {bit5*vdd}
VB4 B4 VSS {bit4*vdd}
VB3 B3 VSS {bit3*vdd}
VB2 B2 VSS {bit2*vdd}
VB1 B1 VSS {bit1*vdd}
VB0 B0 VSS {bit0*vdd}
.ends gm_cell
