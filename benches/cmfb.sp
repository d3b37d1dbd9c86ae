* cmfb
.include $ROOT/cells/biquad.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/replica.sp
VDD vdd 0 {vdd}

* bias from the constant-gm source, as in the core
VEN ens 0 {vdd}
VENB enbs 0 0
REN ens en 100
RENB enbs enb 100
XBIAS iref en enb vdd 0 cgm_bias

* code drive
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
XDAC iref c5 c4 c3 c2 c1 c0 vbn vbp vbc en enb vdd 0 tail_dac

* common mode from the ladder tap
VVCM vcms 0 0.7
RVCM vcms vcm 1k
CVCM vcm 0 10p

* node 1 of a biquad: input and feedback cells drive it, one integrator input loads it
.subckt cm_node_one NP NN SP SN VCM VBN VBP VBC EN ENB VDD VSS cf=1p cg=0.4p
XGI VCM VCM NP NN SP SN VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XG1 VCM VCM NN NP SN SP VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XG2 NP NN DP DN DP DN VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XC NP NN cap_cmim w={sqrt(cf/1.5e-3)} l={sqrt(cf/1.5e-3)}
XCP NP VSS cap_cmim w={sqrt(cg/1.5e-3)} l={sqrt(cg/1.5e-3)}
XCN NN VSS cap_cmim w={sqrt(cg/1.5e-3)} l={sqrt(cg/1.5e-3)}
XWP NP VSS cparasitic c=20f
XWN NN VSS cparasitic c=20f
XD DP DN cap_cmim w=18.3u l=18.3u
XDP DP VSS cap_cmim w=11.5u l=11.5u
XDN DN VSS cap_cmim w=11.5u l=11.5u
.ends cm_node_one

* node 2 of a biquad: integrator and damping cells drive it, the damping cell, the feedback
* integrator and the next stage load it
.subckt cm_node_two NP NN SP SN VCM VBN VBP VBC EN ENB VDD VSS cf=0.5p cg=0.2p
XG2 VCM VCM NP NN SP SN VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XGR NP NN NN NP SN SP VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XG1 NP NN D1P D1N D1P D1N VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XNX NP NN D2P D2N D2P D2N VCM VBN VBP VBC EN ENB VDD VSS gm_cell
XC NP NN cap_cmim w={sqrt(cf/1.5e-3)} l={sqrt(cf/1.5e-3)}
XCP NP VSS cap_cmim w={sqrt(cg/1.5e-3)} l={sqrt(cg/1.5e-3)}
XCN NN VSS cap_cmim w={sqrt(cg/1.5e-3)} l={sqrt(cg/1.5e-3)}
XWP NP VSS cparasitic c=20f
XWN NN VSS cparasitic c=20f
XD1 D1P D1N cap_cmim w=18.3u l=18.3u
XD1P D1P VSS cap_cmim w=11.5u l=11.5u
XD1N D1N VSS cap_cmim w=11.5u l=11.5u
XD2 D2P D2N cap_cmim w=18.3u l=18.3u
XD2P D2P VSS cap_cmim w=11.5u l=11.5u
XD2N D2N VSS cap_cmim w=11.5u l=11.5u
.ends cm_node_two

* every filter node with the filter's own capacitors, loop broken at its sense pairs
* Node 2 of each biquad carries the smaller capacitance to VSS, so it is the lightest node.
VT1P s1p n1p dc 0 ac 0
VT1N s1n n1n dc 0 ac 0
XN1 n1p n1n s1p s1n vcm vbn vbp vbc en enb vdd 0 cm_node_one cf={b1_cf1} cg={b1_cg1}
VT2P s2p n2p dc 0 ac 0
VT2N s2n n2n dc 0 ac 0
XN2 n2p n2n s2p s2n vcm vbn vbp vbc en enb vdd 0 cm_node_two cf={b1_cf2} cg={b1_cg2}
VT3P s3p n3p dc 0 ac 0
VT3N s3n n3n dc 0 ac 0
XN3 n3p n3n s3p s3n vcm vbn vbp vbc en enb vdd 0 cm_node_one cf={b2_cf1} cg={b2_cg1}
VT4P s4p n4p dc 0 ac 0
VT4N s4n n4n dc 0 ac 0
XN4 n4p n4n s4p s4n vcm vbn vbp vbc en enb vdd 0 cm_node_two cf={b2_cf2} cg={b2_cg2}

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
VT5P s5p n5p dc 0 ac 0
VT5N s5n n5n dc 0 ac 0
XREP vip vin vcm rop ron n5p n5n s5p s5n rst rstb ofs ofsb int intb vbn vbp vbc en enb vdd 0 replica
* C_R floats in the hold state, so its plates get a DC level through 1 GOhm
RROP rop vcm 1g
RRON ron vcm 1g

.option method=gear reltol=1e-4
.csparam vsup={vdd}
.nodeset v(n1p)=0.7 v(n1n)=0.7 v(n2p)=0.7 v(n2n)=0.7 v(n3p)=0.7 v(n3n)=0.7 v(n4p)=0.7 v(n4n)=0.7
+ v(n5p)=0.7 v(n5n)=0.7 v(rop)=0.7 v(ron)=0.7 v(vbn)=0.4 v(vbp)=0.65 v(vbc)=0.95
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

    * filter nodes once a code, the replica in every state
    if $state = 1
      set nodes = ( 1 2 3 4 5 )
    else
      set nodes = ( 5 )
    end
    foreach node $nodes
      * inject at this node's break alone
      alter vt{$node}p ac = 1
      alter vt{$node}n ac = 1
      ac dec 40 1k 10g
      alter vt{$node}p ac = 0
      alter vt{$node}n ac = 0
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
        if $node = 5
          if pm < low
            set pm_replica_low = "$&pm"
          end
        end
      else
        echo "code $code state $state node $node: loop gain below 0 dB at every frequency, no crossover"
      end
      destroy all
    end
  end
end

echo "pm_deg = $pm_low"
echo "pm_replica_deg = $pm_replica_low"
.endc
.end
