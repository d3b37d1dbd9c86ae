* cell
VDD vdd 0 {vdd}

* bias current from the constant-gm reference, as in the filter
XBIAS iref en enb vdd 0 cgm_bias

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

* common mode from the ladder tap
VVCM vcms 0 0.7
RVCM vcms vcm 1k
CVCM vcm 0 10p

* differential input from stiff bench sources
VIP inp vcm dc 0 ac 0.5
VIN inn vcm dc 0 ac -0.5

XDAC iref c5 c4 c3 c2 c1 c0 vbn vbp vbc en enb vdd 0 tail_dac
XDUT inp inn outp outn outp outn vcm vbn vbp vbc en enb vdd 0 gm_cell

* biquad 1 node 1: C1, caps to VSS and wiring
XCF outp outn cap_cmim w=38.3u l=38.3u
XCP outp 0 cap_cmim w=16.33u l=16.33u
XCN outn 0 cap_cmim w=16.33u l=16.33u
XWP outp 0 cparasitic c=20f
XWN outn 0 cparasitic c=20f

* next integrator input and the feedback cell output on the node
XNEXT outp outn nxp nxn nxp nxn vcm vbn vbp vbc en enb vdd 0 gm_cell
XCNF nxp nxn cap_cmim w=22.4u l=22.4u
XCNP nxp 0 cap_cmim w=11.5u l=11.5u
XCNN nxn 0 cap_cmim w=11.5u l=11.5u
XPEER vcm vcm outp outn outp outn vcm vbn vbp vbc en enb vdd 0 gm_cell

.option method=gear reltol=1e-4
.csparam vsup={vdd}
.nodeset v(outp)=0.7 v(outn)=0.7 v(nxp)=0.7 v(nxn)=0.7 v(vbn)=0.4 v(vbp)=0.65 v(vbc)=0.95
.control
set num_threads=1
set gain_low = 1000
set worst_dev = 0
set worst_excess = 0

* excess phase at typ, code 32 (this bench at typ on the extracted gm_cell, cascodes at 117 um)
let typical = vector(5)
let typical[0] = 1.0398
let typical[1] = 1.1946
let typical[2] = 1.3930
let typical[3] = 1.5451
let typical[4] = 1.6180
compose freqs values 30e6 50e6 70e6 90e6 110e6

* sweep codes 0, 32 and 63
foreach code 0 32 63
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
  ac dec 40 10k 1g

  let h = v(outp) - v(outn)
  let hdb = db(h)
  let hph = cph(h)
  meas ac gdc find hdb at=10k
  let g3 = gdc - 3
  meas ac fpole when hdb = g3
  let low = $gain_low
  if gdc < low
    set gain_low = "$&gdc"
  end
  echo "code $code: gain $&gdc dB, pole $&fpole Hz"

  * remove the finite-gain lead of the dominant pole
  let k = 0
  while k < 5
    let f = freqs[k]
    meas ac phf find hph at=$&f
    let excess = phf*180/pi + 90 - atan(fpole/f)*180/pi
    echo "code $code: $&f Hz excess $&excess deg"
    let worst = $worst_excess
    if abs(excess) > abs(worst)
      set worst_excess = "$&excess"
    end
    let dev = excess - typical[k]
    let worst = $worst_dev
    if abs(dev) > abs(worst)
      set worst_dev = "$&dev"
    end
    let k = k + 1
  end
end

echo "gain_db = $gain_low"
echo "excess_phase_deg = $worst_excess"
* the row bounds the size of the deviation, either sign
let dev_size = abs($worst_dev)
echo "phase_dev_signed_deg = $worst_dev"
echo "phase_dev_deg = $&dev_size"
.endc
.end
