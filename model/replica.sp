* replica model
* The model cell gm_fit (a .model of gm_cell_model that the deck defines) with the replica's C_R,
* its common-mode and dummy caps and its switches. The switches are ideal, because the cell drives
* C_R as a current source, so their resistance does not enter the integrated charge.
.subckt replica_model VIP VIN VCM OUTP OUTN RST OFS INT C5 C4 C3 C2 C1 C0 VDD VSS

* cell
NCELL GIP GIN CELLP CELLN VCM C5 C4 C3 C2 C1 C0 gm_fit

* integrating capacitor and common-mode caps, as drawn in the replica
XCR OUTP OUTN cap_cmim w=38.52u l=38.52u
XCMP OUTP VSS cap_cmim w=18u l=18u
XCMN OUTN VSS cap_cmim w=18u l=18u
XCDP DUMP VSS cap_cmim w=18u l=18u
XCDN DUMN VSS cap_cmim w=18u l=18u

* complements of the phases
BINTB INTB VSS V = V(VDD, VSS) - V(INT, VSS)
BHOLD HOLD VSS V = V(VDD, VSS) - max(V(OFS, VSS), V(INT, VSS))
.model replica_switch sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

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

* reset of C_R to VCM with a short across, and of the cell outputs
SRP OUTP VCM RST VSS replica_switch
SRN OUTN VCM RST VSS replica_switch
SRS OUTP OUTN RST VSS replica_switch
SCS CELLP CELLN RST VSS replica_switch
.ends replica_model
