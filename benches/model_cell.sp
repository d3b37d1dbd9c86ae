model bench, cell: transfer at codes 4 to 59 on both sides of every bit-3 step, conductances, capacitances, ladder taps
* source resistance at VREF, ahead of the header so that a corner that sets rvref wins
.param rvref=1k
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.csparam vsup={vdd}

* start the operating point near the bias and common-mode levels
.nodeset v(vbn)=0.45 v(vbp)=0.6 v(vbc)=0.95 v(vcm)=0.7 v(outp)=0.7 v(outn)=0.7

VDD vdd 0 {vdd}

* buffer and ladder from the reference through rvref, as in the IP
VREFS vrefs 0 1.0
RREF vrefs vref {rvref}
XRBUF vref vlad vlad en enb vdd 0 ref_buffer
XLAD vlad vcm vtp vtn vip vin en enb vdd 0 ref_ladder

* bias current from the constant-gm reference and the DAC
XBIAS iref en enb vdd 0 cgm_bias
XDAC iref c5 c4 c3 c2 c1 c0 vbn vbp vbc en enb vdd 0 tail_dac

* code and enable drive
VC5 c5s 0 {vdd}
VC4 c4s 0 0
VC3 c3s 0 0
VC2 c2s 0 0
VC1 c1s 0 0
VC0 c0s 0 0
RC5 c5s c5 100
RC4 c4s c4 100
RC3 c3s c3 100
RC2 c2s c2 100
RC1 c1s c1 100
RC0 c0s c0 100
VEN ens 0 {vdd}
VENB enbs 0 0
REN ens en 100
RENB enbs enb 100

* inputs and outputs held around the ladder's VCM, with current probes
* VMIP and VMOP read the current into the cell's input and out of its output.
VD vd 0 dc 0 ac 1
VOD vod 0 dc 0 ac 0
VOC voc 0 dc 0
BIP inpb 0 V = V(vcm) + V(vd)/2
BIN innb 0 V = V(vcm) - V(vd)/2
VMIP inpb inp 0
VMIN innb inn 0
BOP outpb 0 V = V(vcm) + V(voc) + V(vod)/2
BON outnb 0 V = V(vcm) + V(voc) - V(vod)/2
VMOP outp outpb 0
VMON outn outnb 0
XDUT inp inn outp outn outp outn vcm vbn vbp vbc en enb vdd 0 gm_cell

* one signal switch of the replica at VCM, closed, with 1 uA through it
VTGC tgc 0 0.7
XTGN tgc vdd tgs 0 sg13_lv_nmos w=8u l=0.5u ng=2
XTGP tgc 0 tgs vdd sg13_lv_pmos w=8u l=0.3u ng=2
ITG tgs 0 1u

* the same switch open, driven at one side for its capacitance
VTFC tfc 0 0.7
VTFS tfs 0 dc 0.7 ac 0
XTFN tfc 0 tfs 0 sg13_lv_nmos w=8u l=0.5u ng=2
XTFP tfc vdd tfs vdd sg13_lv_pmos w=8u l=0.3u ng=2

* the same switch closed, both sides driven together, for its channel and overlap capacitance
VTOS tos 0 dc 0.7 ac 0
XTON tos vdd tos 0 sg13_lv_nmos w=8u l=0.5u ng=2
XTOP tos 0 tos vdd sg13_lv_pmos w=8u l=0.3u ng=2

* the replica's preset network on one side of C_R as it stands while C_R integrates: the preset
* switch open with its tap side held, and its half-size dummies closed
VTPV tpv 0 0.7
VTPS tps 0 dc 0.7 ac 0
XTPN tps 0 tpv 0 sg13_lv_nmos w=32u l=0.5u ng=8
XTPP tps vdd tpv vdd sg13_lv_pmos w=32u l=0.3u ng=8
XTDN tps vdd tps 0 sg13_lv_nmos w=16u l=0.5u ng=4
XTDP tps 0 tps vdd sg13_lv_pmos w=16u l=0.3u ng=4

.control
set num_threads=1

* ladder taps
op
let ladder_vcm = v(vcm)
let ladder_vin = v(vip) - v(vin)
let ladder_vthr = v(vtp) - v(vtn)
echo "ladder_vcm = $&ladder_vcm"
echo "ladder_vin = $&ladder_vin"
echo "ladder_vthr = $&ladder_vthr"
let switch_ron = (v(tgc) - v(tgs)) / 1u
echo "switch_ron = $&switch_ron"
set vin_level = "$&ladder_vin"

* transfer, output characteristic, common-mode conductance and admittances at each code
foreach code 4 7 8 15 16 23 24 31 32 39 40 47 48 55 56 59
  let b5 = floor($code/32)
  let b4 = floor($code/16) - 2*floor($code/32)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vc5 dc = $&b5*vsup
  alter vc4 dc = $&b4*vsup
  alter vc3 dc = $&b3*vsup
  alter vc2 dc = $&b2*vsup
  alter vc1 dc = $&b1*vsup
  alter vc0 dc = $&b0*vsup

  dc vd -0.3 0.3 0.01
  let id = (i(vmop) - i(vmon)) / 2
  wrdata transfer_$code id
  destroy all

  dc vod -0.3 0.3 0.025
  let id = (i(vmop) - i(vmon)) / 2
  wrdata output_$code id
  destroy all

  * output characteristic again with the reference's V_in at the input, for the cross term
  alter vd dc = $vin_level
  dc vod -0.3 0.3 0.025
  let id = (i(vmop) - i(vmon)) / 2
  wrdata cross_$code id
  destroy all
  alter vd dc = 0

  dc voc -0.01 0.01 0.02
  let icm = (i(vmop) + i(vmon)) / 2
  let gcm = -(icm[1] - icm[0]) / 0.02
  echo "gcm_$code = $&gcm"
  destroy all

  * transadmittance and input admittance a side, 1 to 200 MHz
  alter vd ac = 1
  alter vod ac = 0
  ac dec 10 1meg 200meg
  let y21 = (i(vmop) - i(vmon)) / 2
  let y11 = i(vmip) / 0.5
  wrdata admittance_$code real(y21) imag(y21) real(y11) imag(y11)
  destroy all

  * output capacitance at 40 MHz
  alter vd ac = 0
  alter vod ac = 1
  ac lin 1 40meg 40meg
  let cout = -imag(i(vmop)) / (2*pi*40e6*0.5)
  echo "cout_$code = $&cout"
  destroy all
  alter vod ac = 0
end

* capacitance of one open signal switch at one side
alter vd ac = 0
alter vtfs ac = 1
ac lin 1 40meg 40meg
let cswitch = -imag(i(vtfs)) / (2*pi*40e6)
echo "cswitch = $&cswitch"

* capacitance of one closed signal switch, both sides together
alter vtfs ac = 0
alter vtos ac = 1
ac lin 1 40meg 40meg
let cswitch_on = -imag(i(vtos)) / (2*pi*40e6)
echo "cswitch_on = $&cswitch_on"

* capacitance of the preset network on one side of C_R
alter vtos ac = 0
alter vtps ac = 1
ac lin 1 40meg 40meg
let cpreset = -imag(i(vtps)) / (2*pi*40e6)
echo "cpreset = $&cpreset"
.endc
.end
