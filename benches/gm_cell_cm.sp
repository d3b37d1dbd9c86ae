* gm_cell common-mode loop at the lightest filter node
* The bias blocks are bench parts here, simulated from their schematics; only gm_cell is drawn.
.include $ROOT/cells/cgm_bias.sp
.include $ROOT/cells/tail_dac.sp
.include $ROOT/cells/filter.sp
VDD vdd 0 {vdd}

* enable and code drive, as the core's inverters would give them
VEN ens 0 {vdd}
VENB enbs 0 0
REN ens en 100
RENB enbs enb 100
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

* common mode from the ladder tap
VVCM vcms 0 0.7
RVCM vcms vcm 1k
CVCM vcm 0 10p

* bias from the project's own blocks, with the core's bias line estimates
XBIAS iref en enb vdd 0 cgm_bias
XDAC iref c5 c4 c3 c2 c1 c0 vbn vbp vbc en enb vdd 0 tail_dac
XWBN vbn 0 cparasitic c=50f
XWBP vbp 0 cparasitic c=50f
XWBC vbc 0 cparasitic c=50f

* biquad 1 node 2 of the filter, with the filter's own capacitor parameters
* Both cells that drive it sense it, so the loop is broken at both sense pairs (XDUT is biquad 1's
* XG2, XDMP its XGR). XG1 and biquad 2's XGI load the node with their inputs.
VTP sp np dc 0 ac 1
VTN sn nn dc 0 ac 1
XDUT vcm vcm np nn sp sn vcm vbn vbp vbc en enb vdd 0 gm_cell
XDMP np nn nn np sn sp vcm vbn vbp vbc en enb vdd 0 gm_cell
XC2 np nn cap_cmim w={sqrt(b1_cf2/1.5e-3)} l={sqrt(b1_cf2/1.5e-3)}
XC2P np 0 cap_cmim w={sqrt(b1_cg2/1.5e-3)} l={sqrt(b1_cg2/1.5e-3)}
XC2N nn 0 cap_cmim w={sqrt(b1_cg2/1.5e-3)} l={sqrt(b1_cg2/1.5e-3)}
XW2P np 0 cparasitic c=20f
XW2N nn 0 cparasitic c=20f

* biquad 1's XG1, its outputs on biquad 1 node 1
XG1 np nn d1n d1p d1n d1p vcm vbn vbp vbc en enb vdd 0 gm_cell
XD1 d1p d1n cap_cmim w={sqrt(b1_cf1/1.5e-3)} l={sqrt(b1_cf1/1.5e-3)}
XD1P d1p 0 cap_cmim w={sqrt(b1_cg1/1.5e-3)} l={sqrt(b1_cg1/1.5e-3)}
XD1N d1n 0 cap_cmim w={sqrt(b1_cg1/1.5e-3)} l={sqrt(b1_cg1/1.5e-3)}

* biquad 2's XGI, its outputs on biquad 2 node 1
XNX np nn d2p d2n d2p d2n vcm vbn vbp vbc en enb vdd 0 gm_cell
XD2 d2p d2n cap_cmim w={sqrt(b2_cf1/1.5e-3)} l={sqrt(b2_cf1/1.5e-3)}
XD2P d2p 0 cap_cmim w={sqrt(b2_cg1/1.5e-3)} l={sqrt(b2_cg1/1.5e-3)}
XD2N d2n 0 cap_cmim w={sqrt(b2_cg1/1.5e-3)} l={sqrt(b2_cg1/1.5e-3)}

.option method=gear reltol=1e-4
.csparam vsup={vdd}
.csparam margin_cg={min(min(b1_cg1, b2_cg1), b2_cg2) - b1_cg2}
.nodeset v(np)=0.7 v(nn)=0.7 v(d1p)=0.7 v(d1n)=0.7 v(d2p)=0.7 v(d2n)=0.7 v(vbn)=0.4 v(vbp)=0.65 v(vbc)=0.95
.control
set num_threads=1
set pm_low = 1000
set crossings = 0

* the bench loads biquad 1 node 2, which must stay the lightest node of the filter
if margin_cg < 0
  echo "error: biquad 1 node 2 is no longer the node with the least capacitance to VSS"
  quit 1
end

* codes 0, 32 and 63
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
  op
  let vcm_out = (v(np) + v(nn))/2
  echo "code $code: node common mode $&vcm_out V, vbn $&v(vbn) V, vbp $&v(vbp) V, vbc $&v(vbc) V"
  ac dec 40 1k 10g

  * loop gain seen through both sense pairs
  let loop = -(v(np) + v(nn))/(v(sp) + v(sn))
  let loopdb = db(loop)
  let loopph = cph(loop)*180/pi
  let loopph = loopph - 360*floor((loopph[0] + 180)/360)
  meas ac tdc find loopdb at=1k
  if tdc > 0
    meas ac fu when loopdb = 0 fall=1
    meas ac phu find loopph at=$&fu
    let pm = 180 + phu
    echo "code $code: dc loop gain $&tdc dB, unity $&fu Hz, margin $&pm deg"
    let low = $pm_low
    if pm < low
      set pm_low = "$&pm"
    end
    let crossed = $crossings + 1
    set crossings = "$&crossed"
  else
    echo "code $code: dc loop gain $&tdc dB, below 0 dB"
  end
end

* a code without a crossover has no margin to report
if $crossings < 3
  echo "error: only $crossings of 3 codes cross 0 dB"
  quit 1
end
echo "cm_pm_deg = $pm_low"
.endc
.end
