* replica model
* The model cell gm_fit (a .model of gm_cell_model that the deck defines) with the replica's C_R,
* its common-mode and dummy caps and its switches, each a resistor ron when closed. The model bench
* measures three capacitances on the transistors: cswitch at one side of an open signal switch,
* cswitch_on of a closed one (both sides together), and cpreset of the preset network on one side of
* C_R while C_R integrates (the open preset switch and its closed half-size dummies).
.subckt replica_model VIP VIN VCM OUTP OUTN RST OFS INT C5 C4 C3 C2 C1 C0 VDD VSS ron=1k cswitch=0
+ cswitch_on=0 cpreset=0

* cell
NCELL GIP GIN CELLP CELLN VCM C5 C4 C3 C2 C1 C0 gm_fit

* integrating capacitor and common-mode caps, as drawn in the replica
XCR OUTP OUTN cap_cmim w=49.04u l=49.04u
XCMP OUTP VSS cap_cmim w=18u l=18u
XCMN OUTN VSS cap_cmim w=18u l=18u
XCDP DUMP VSS cap_cmim w=18u l=18u
XCDN DUMN VSS cap_cmim w=18u l=18u

* complements of the phases
BINTB INTB VSS V = V(VDD, VSS) - V(INT, VSS)
BHOLD HOLD VSS V = V(VDD, VSS) - max(V(OFS, VSS), V(INT, VSS))
.model replica_switch sw vt={vdd/2} vh=0.05 ron={ron} roff=1e12

* inputs to VIP and VIN during INT, to VCM otherwise
SIP GIP VIP INT VSS replica_switch
SIN GIN VIN INT VSS replica_switch
SCP GIP VCM INTB VSS replica_switch
SCN GIN VCM INTB VSS replica_switch

* straight onto C_R during INT, crossed during OFS, on the dummy load otherwise
SSP CELLP OUTP INT VSS replica_switch
SSN CELLN OUTN INT VSS replica_switch
SXP CELLP OUTN OFS VSS replica_switch
SXN CELLN OUTP OFS VSS replica_switch
SDP CELLP DUMP HOLD VSS replica_switch
SDN CELLN DUMN HOLD VSS replica_switch

* switch capacitance, by the switch sides on each node while C_R integrates
* In the offset and reference periods one switch between a cell output and a side of C_R is
* closed, and half its capacitance sits at each end; the cell's input has its INT switch closed.
* The ladder side is left out, because the 2 pF tap capacitors swamp it.
CJIP GIP VSS {cswitch + cswitch_on/2}
CJIN GIN VSS {cswitch + cswitch_on/2}
CJCP CELLP VSS {3*cswitch + cswitch_on/2}
CJCN CELLN VSS {3*cswitch + cswitch_on/2}
CJOP OUTP VSS {cswitch + cswitch_on/2 + cpreset}
CJON OUTN VSS {cswitch + cswitch_on/2 + cpreset}
CJDP DUMP VSS {cswitch}
CJDN DUMN VSS {cswitch}

* preset of C_R to -(VIP-VIN), and reset of the cell outputs
SRP OUTP VIN RST VSS replica_switch
SRN OUTN VIP RST VSS replica_switch
SCS CELLP CELLN RST VSS replica_switch
.ends replica_model
