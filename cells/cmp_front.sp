* cmp_front

.subckt cmp_front REP_OUTP REP_OUTN VTP VTN VCM SMP SMPB INP INN VDD VSS

* release the gates, the threshold and the transfer in turn
XID1 SMPI SMP VDD VSS sg13g2_inv_1
XBD SMPD SMPI VDD VSS sg13g2_inv_2
XID SMPDB SMPD VDD VSS sg13g2_inv_2
XD2 SMPD2 SMPD VDD VSS sg13g2_dlygate4sd1_1
XBT SMPT SMPD2 VDD VSS sg13g2_buf_2
XIT SMPTB SMPT VDD VSS sg13g2_inv_2
XD3 SMPD3 SMPD2 VDD VSS sg13g2_dlygate4sd1_1
XI3 SMPD3B SMPD3 VDD VSS sg13g2_inv_1

* transfer and preamplifier until SMP falls
* The replica side stays connected through the strobe, because its opening would inject
* unequal charge at 0.825 V and 0.575 V onto top plates that float behind the preamplifier.
* It opens at once when SMP falls, before the threshold taps close again.
XNX XFERP SMPD3B SMPB VDD VSS sg13g2_nor2_1
XBX XFER XFERP VDD VSS sg13g2_buf_2
XIX XFERB XFER VDD VSS sg13g2_inv_2

* The preamplifier turns on with the transfer, after the gates float. Turned on while the gates
* were held, it drew its channel charge from VCM, and the ladder answered at VTP and VTN with
* different time constants, which moved the stored threshold by about 1 mV.
XBP PEN XFERP VDD VSS sg13g2_buf_2

* preamplifier gates to VCM while SMP is low
* They open first, so the gate charge is fixed while the top plates are still on the taps. Every
* switch is sized like the replica's, because minimum ones left several millivolts of unsettled
* gate, tap and top-plate difference at slow_cold.
XNBP GP SMPDB VCM VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPBP GP SMPD VCM VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNBN GN SMPDB VCM VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPBN GN SMPD VCM VDD sg13_lv_pmos w=8u l=0.3u ng=2

* threshold taps onto the top plates while SMP is low
XNTP TOPP SMPTB VTP VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPTP TOPP SMPT VTP VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNTN TOPN SMPTB VTN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPTN TOPN SMPT VTN VDD sg13_lv_pmos w=8u l=0.3u ng=2

* tap dummies
* Each tap switch leaves about half its channel charge on its top plate, and that charge is
* shared with C_R. The two sides carry it at 0.825 V and 0.575 V, so it is not common mode.
XENP TOPP SMPT TOPP VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; half of XNTP
XEPP TOPP SMPTB TOPP VDD sg13_lv_pmos w=4u l=0.3u ng=1
XENN TOPN SMPT TOPN VSS sg13_lv_nmos w=4u l=0.5u ng=1
XEPN TOPN SMPTB TOPN VDD sg13_lv_pmos w=4u l=0.3u ng=1

* replica outputs onto the top plates
XNRP TOPP XFER REP_OUTP VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPRP TOPP XFERB REP_OUTP VDD sg13_lv_pmos w=8u l=0.3u ng=2
XNRN TOPN XFER REP_OUTN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XPRN TOPN XFERB REP_OUTN VDD sg13_lv_pmos w=8u l=0.3u ng=2

* transfer dummies
* A closing transfer gate keeps its whole channel charge, which differs between 0.825 V and
* 0.575 V, so each side gets a full-size dummy that releases the same charge.
XDNP TOPP XFERB TOPP VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; equal to XNRP
XDPP TOPP XFER TOPP VDD sg13_lv_pmos w=8u l=0.3u ng=2
XDNN TOPN XFERB TOPN VSS sg13_lv_nmos w=8u l=0.5u ng=2
XDPN TOPN XFER TOPN VDD sg13_lv_pmos w=8u l=0.3u ng=2

* threshold store
XCP GP TOPP cap_cmim w=52u l=52u ; 4 pF, large against the pair input capacitance
XCN GN TOPN cap_cmim w=52u l=52u

* first preamplifier stage
* The pair draws its channel charge from both floating gates alike, so the gates fall by about
* 70 mV in common mode and the replica outputs by about 60 mV at typ. The gates see about three
* quarters of the replica's difference.
XMP1 A1N GP SRC VSS sg13_lv_nmos w=64u l=2u ng=8 ; 128 um2, 0.49 mV pair sigma
XMP2 A1P GN SRC VSS sg13_lv_nmos w=64u l=2u ng=8
XRT SRC TAIL VSS rppd w=1u l=30u b=0 ; about 8 kOhm, 50 uA at typ
XMT TAIL PEN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRLP VDD A1P VSS rppd w=2u l=210u b=0 ; 27 kOhm, gain about 9, wide for matching
XRLN VDD A1N VSS rppd w=2u l=210u b=0

* second preamplifier stage
* Its low output resistance refills the StrongARM's channel charge during the decision, so the
* latch sees about 60% of its input instead of a quarter.
XMQ1 INN A1P SRC2 VSS sg13_lv_nmos w=16u l=1u ng=4 ; 1.4 mV pair sigma, divided by the first gain
XMQ2 INP A1N SRC2 VSS sg13_lv_nmos w=16u l=1u ng=4
XRT2 SRC2 TAIL2 VSS rppd w=1u l=20u b=0 ; about 5.3 kOhm, 45 uA at typ
XMT2 TAIL2 PEN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRMP VDD INP VSS rppd w=2u l=77u b=0 ; 10 kOhm, gain about 3.5, output near 1 V
XRMN VDD INN VSS rppd w=2u l=77u b=0

.ends cmp_front
