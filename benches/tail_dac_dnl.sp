* tail_dac differential nonlinearity

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0

* fixed reference of ten units, as cgm_bias gives it
IREF vdd iref 10u

* code from one swept source, each bit a kit-level voltage
* The sweep steps half-way between integers, so floor() never sits on an edge.
VCODE code 0 0
BC0 c0 0 V = {vdd}*(floor(V(code)) - 2*floor(V(code)/2))
BC1 c1 0 V = {vdd}*(floor(V(code)/2) - 2*floor(V(code)/4))
BC2 c2 0 V = {vdd}*(floor(V(code)/4) - 2*floor(V(code)/8))
BC3 c3 0 V = {vdd}*(floor(V(code)/8) - 2*floor(V(code)/16))
BC4 c4 0 V = {vdd}*(floor(V(code)/16) - 2*floor(V(code)/32))
BC5 c5 0 V = {vdd}*(floor(V(code)/32) - 2*floor(V(code)/64))

XDUT iref c5 c4 c3 c2 c1 c0 vbn vbp vbc en enb vdd 0 tail_dac

* copy of the output diode, its drain held at VBN, so it carries the DAC's current
EOUT dout 0 vbn 0 1
VOUT dout dmir 0
XMA dmir vbn mid 0 sg13_lv_nmos w=23.04u l=0.5u ng=24
XMB mid vbn 0 0 sg13_lv_nmos w=23.04u l=0.5u ng=24

.csparam vsup={vdd}

.control
set num_threads=1
dc vcode 0.5 63.5 1
let current = i(vout)
let codes = length(current)
let lsb = (current[63] - current[0])/63
let steps = current[1,63] - current[0,62]
let dnl = steps/lsb - 1
let dnl_worst_lsb = vecmax(abs(dnl))
let range_ratio = current[63]/current[0]

* A falling or scaled transfer is no DAC: 15 + code gives 78/15 = 5.2 from code 0 to 63.
if codes ne 64
  let dnl_worst_lsb = 99
end
if lsb le 0
  let dnl_worst_lsb = 99
end
if abs(range_ratio/5.2 - 1) gt 0.2
  let dnl_worst_lsb = 99
end

let lsb_ua = lsb*1e6
let zero_ua = current[0]*1e6
let dnl_carry_lsb = dnl[31]
echo "lsb_ua = $&lsb_ua"
echo "zero_code_ua = $&zero_ua"
echo "range_ratio = $&range_ratio"
echo "dnl_carry_lsb = $&dnl_carry_lsb"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
.endc
.end
