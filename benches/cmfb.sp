* cmfb
.include $ROOT/cells/replica.sp
VDD vdd 0 {vdd}

* bias current from a mirror-like source
IREF vdd irefs 10u
RIREF irefs 0 2meg
CIREF irefs 0 50f
RISER irefs iref 100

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

XDAC iref c5 c4 c3 c2 c1 c0 vbn vbp vbc en enb vdd 0 tail_dac

* biquad 1 node 1: loop broken at both sense pairs
VT1P s1p n1p dc 0 ac 1
VT1N s1n n1n dc 0 ac 1
XGI vcm vcm n1p n1n s1p s1n vcm vbn vbp vbc en enb vdd 0 gm_cell
XG1 vcm vcm n1n n1p s1n s1p vcm vbn vbp vbc en enb vdd 0 gm_cell
XG2 n1p n1n d1p d1n d1p d1n vcm vbn vbp vbc en enb vdd 0 gm_cell
XC1 n1p n1n cap_cmim w=38.3u l=38.3u
XC1P n1p 0 cap_cmim w=16.33u l=16.33u
XC1N n1n 0 cap_cmim w=16.33u l=16.33u
XW1P n1p 0 cparasitic c=20f
XW1N n1n 0 cparasitic c=20f
XD1 d1p d1n cap_cmim w=18.3u l=18.3u
XD1P d1p 0 cap_cmim w=11.5u l=11.5u
XD1N d1n 0 cap_cmim w=11.5u l=11.5u

* biquad 1 node 2: damping cell and two cell inputs, loop broken at both sense pairs
VT2P s2p n2p dc 0 ac 1
VT2N s2n n2n dc 0 ac 1
XG2B vcm vcm n2p n2n s2p s2n vcm vbn vbp vbc en enb vdd 0 gm_cell
XGR n2p n2n n2n n2p s2n s2p vcm vbn vbp vbc en enb vdd 0 gm_cell
XNX n2p n2n d2p d2n d2p d2n vcm vbn vbp vbc en enb vdd 0 gm_cell
XG1B n2p n2n d3p d3n d3p d3n vcm vbn vbp vbc en enb vdd 0 gm_cell
XC2 n2p n2n cap_cmim w=18.3u l=18.3u
XC2P n2p 0 cap_cmim w=11.5u l=11.5u
XC2N n2n 0 cap_cmim w=11.5u l=11.5u
XW2P n2p 0 cparasitic c=20f
XW2N n2n 0 cparasitic c=20f
XD2 d2p d2n cap_cmim w=18.3u l=18.3u
XD2P d2p 0 cap_cmim w=11.5u l=11.5u
XD2N d2n 0 cap_cmim w=11.5u l=11.5u
XD3 d3p d3n cap_cmim w=18.3u l=18.3u
XD3P d3p 0 cap_cmim w=11.5u l=11.5u
XD3N d3n 0 cap_cmim w=11.5u l=11.5u

* replica: loop broken at the cell's sense inputs, switches set per state below
* The inputs sit at VCM because the replica integrates at DC, so any differential input would rail
* its outputs in the operating point of the integrate state.
VVIP vips 0 0.70
VVIN vins 0 0.70
RVIP vips vip 3k
RVIN vins vin 3k
VRST rst 0 0
VRSTB rstb 0 {vdd}
VOFS ofs 0 0
VOFSB ofsb 0 {vdd}
VINT int 0 0
VINTB intb 0 {vdd}
VT3P s3p n3p dc 0 ac 1
VT3N s3n n3n dc 0 ac 1
XREP vip vin vcm rop ron n3p n3n s3p s3n rst rstb ofs ofsb int intb vbn vbp vbc en enb vdd 0 replica
* C_R floats in the hold state, so its plates get a DC level through 1 GOhm
RROP rop vcm 1g
RRON ron vcm 1g

.option method=gear reltol=1e-4
.csparam vsup={vdd}
.nodeset v(n3p)=0.7 v(n3n)=0.7 v(rop)=0.7 v(ron)=0.7 v(n1p)=0.7 v(n1n)=0.7 v(n2p)=0.7 v(n2n)=0.7 v(d1p)=0.7 v(d1n)=0.7 v(d2p)=0.7 v(d2n)=0.7 v(d3p)=0.7 v(d3n)=0.7 v(vbn)=0.4 v(vbp)=0.65 v(vbc)=0.95
.control
set num_threads=1
set pm_low = 1000
set pm_replica_low = 1000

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

  * replica switch states: reset, offset, integrate, hold
  foreach state 1 2 3 4
    let on_rst = ($state eq 1) * vsup
    let on_ofs = ($state eq 2) * vsup
    let on_int = ($state eq 3) * vsup
    let off_rst = vsup - on_rst
    let off_ofs = vsup - on_ofs
    let off_int = vsup - on_int
    alter vrst dc = $&on_rst
    alter vrstb dc = $&off_rst
    alter vofs dc = $&on_ofs
    alter vofsb dc = $&off_ofs
    alter vint dc = $&on_int
    alter vintb dc = $&off_int
    ac dec 40 1k 10g

    * filter nodes once a code, the replica in every state
    if $state = 1
      set nodes = ( 1 2 3 )
    else
      set nodes = ( 3 )
    end
    foreach node $nodes
      let loop = -(v(n{$node}p) + v(n{$node}n))/(v(s{$node}p) + v(s{$node}n))
      let loopdb = db(loop)
      let loopph = cph(loop)*180/pi
      let loopph = loopph - 360*floor((loopph[0] + 180)/360)
      let peak = vecmax(loopdb)
      if peak > 0
        meas ac tdc find loopdb at=1k
        meas ac fu when loopdb = 0 fall=1
        meas ac phu find loopph at=$&fu
        let pm = 180 + phu
        echo "code $code state $state node $node: dc loop gain $&tdc dB, unity $&fu Hz, margin $&pm deg"
        let low = $pm_low
        if pm < low
          set pm_low = "$&pm"
        end
        let low = $pm_replica_low
        if $node = 3
          if pm < low
            set pm_replica_low = "$&pm"
          end
        end
      else
        echo "code $code state $state node $node: loop gain below 0 dB at every frequency, no crossover"
      end
    end
  end
end

echo "pm_deg = $pm_low"
echo "pm_replica_deg = $pm_replica_low"
.endc
.end
