* replica

.subckt replica VIP VIN VCM OUTP OUTN CELLP CELLN CMSP CMSN RST RSTB OFS OFSB INT INTB VBN VBP VBC EN ENB VDD VSS

* cell; the parent ties its common-mode sense to its outputs
XCELL GIP GIN CELLP CELLN CMSP CMSN VCM VBN VBP VBC EN ENB VDD VSS gm_cell

* integrating capacitor and common-mode capacitance
* The common-mode caps sit on the C_R side and never change sides, so they carry no offset charge
* across the uncrossing. The cell outputs see equal caps on a dummy load in every phase where
* neither crossing is closed (reset, comparison, after DONE), so the common-mode loop always has
* its dominant pole.
XCR OUTP OUTN cap_cmim w=49.04u l=49.04u ; 3.61 pF, 4.07 pF with the caps to VSS, the 93 fF cell output, the switches and their dummies (scripts/filter_caps.py)
XCMP OUTP VSS cap_cmim w=18u l=18u ; 0.5 pF a side, the ratio of a filter node
XCMN OUTN VSS cap_cmim w=18u l=18u
XCDP DUMP VSS cap_cmim w=18u l=18u ; dummy load equal to the common-mode caps
XCDN DUMN VSS cap_cmim w=18u l=18u

* dummy select, high when neither OFS nor INT is
XNH HOLDN OFS INT VDD VSS sg13g2_nor2_1
XBH HOLD HOLDN VDD VSS sg13g2_buf_2
XIH HOLDB HOLD VDD VSS sg13g2_inv_2

* inputs to VIP and VIN during INT, to VCM otherwise
* Every signal switch is a transmission gate of 2 kOhm or less at slow_cold, 1.14 V, 0.575 to 0.825 V
XNIP GIP INT VIP VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPIP GIP INTB VIP VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNIN GIN INT VIN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPIN GIN INTB VIN VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNCP GIP INTB VCM VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPCP GIP INT VCM VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNCN GIN INTB VCM VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPCN GIN INT VCM VDD sg13_lv_pmos w=8u l=0.3u ng=2

* straight onto C_R during INT
XNSP CELLP INT OUTP VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPSP CELLP INTB OUTP VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNSN CELLN INT OUTN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPSN CELLN INTB OUTN VDD sg13_lv_pmos w=8u l=0.3u ng=2

* crossed onto C_R during OFS
XNXP CELLP OFS OUTN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPXP CELLP OFSB OUTN VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNXN CELLN OFS OUTP VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPXN CELLN OFSB OUTP VDD sg13_lv_pmos w=8u l=0.3u ng=2

* dummy load otherwise
XNDP CELLP HOLD DUMP VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPDP CELLP HOLDB DUMP VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNDN CELLN HOLD DUMN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPDN CELLN HOLDB DUMN VDD sg13_lv_pmos w=8u l=0.3u ng=2

* preset of C_R to -(VIP-VIN), crossed onto the input taps
* The swing then runs from -V_in to V_thr. The cell's output conductance lets the preset decay
* during the offset period by as much as it takes from the ramp during the reference period, so
* the calibration no longer follows the cell's gain (doc/notes/droop_against_loss.md).
XNRP OUTP RST VIN VSS sg13_lv_nmos w=32u l=0.5u ng=8 ; 4 times a signal switch, since 8 um left 15 mV of the preset unsettled at slow_cold
XPRP OUTP RSTB VIN VDD sg13_lv_pmos w=32u l=0.3u ng=8
XNRN OUTN RST VIP VSS sg13_lv_nmos w=32u l=0.5u ng=8
XPRN OUTN RSTB VIP VDD sg13_lv_pmos w=32u l=0.3u ng=8

* half-size dummies on C_R, which take up the preset switches' channel charge at the release
* The charge released depends on the tap voltage, VIN on one side and VIP on the other, so it
* would not cancel differentially (1.4 mV at fast_cold without them).
XNDRP OUTP RSTB OUTP VSS sg13_lv_nmos w=16u l=0.5u ng=4
XPDRP OUTP RST OUTP VDD sg13_lv_pmos w=16u l=0.3u ng=4
XNDRN OUTN RSTB OUTN VSS sg13_lv_nmos w=16u l=0.5u ng=4
XPDRN OUTN RST OUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4

* reset of the cell outputs on the dummy load, a short across them
* The cell's own offset current flows in this switch during reset, so it never touches C_R. The
* outputs are not tied to VCM, because the common-mode current that the cell's CMFB leaves at zero
* error would then flow into the ladder's VCM tap and move every tap (doc/notes/replica_reset_vcm.md).
XNCS CELLP RST CELLN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPCS CELLP RSTB CELLN VDD sg13_lv_pmos w=8u l=0.3u ng=2

.ends replica
