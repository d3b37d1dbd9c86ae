* Known-bad case: two instances named XSA in one subcircuit, the second in lower case.
* The instance-name test must report it.
.subckt twice IN OUT CLK VDD VSS
XSI MID IN VDD VSS sg13g2_inv_2
XSA OUT MID VDD VSS sg13g2_inv_2
xsa IN MID CLK OUT VDD VSS latch
.ends twice
.subckt alone A B VDD VSS
XSA B A VDD VSS sg13g2_inv_1
.ends alone
