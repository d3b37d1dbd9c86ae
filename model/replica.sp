* replica model
* The model cell gm_fit (a .model of gm_cell_model that the deck defines) with the replica's C_R,
* its common-mode and dummy caps and its switches, each a resistor ron when closed with cswitch at
* each side.
.subckt replica_model VIP VIN VCM OUTP OUTN RST OFS INT C5 C4 C3 C2 C1 C0 VDD VSS ron=1k cswitch=0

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

* switch capacitance, by the number of switch sides on each node
* The ladder side is left out, because the 2 pF tap capacitors swamp it.
CJIP GIP VSS {2*cswitch}
CJIN GIN VSS {2*cswitch}
CJCP CELLP VSS {4*cswitch}
CJCN CELLN VSS {4*cswitch}
CJOP OUTP VSS {3*cswitch}
CJON OUTN VSS {3*cswitch}
CJDP DUMP VSS {cswitch}
CJDN DUMN VSS {cswitch}

* preset of C_R to -(VIP-VIN), and reset of the cell outputs
SRP OUTP VIN RST VSS replica_switch
SRN OUTN VIP RST VSS replica_switch
SCS CELLP CELLN RST VSS replica_switch
.ends replica_model
