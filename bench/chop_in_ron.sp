chop_in bench: on-resistance of the four paths at VCM
* ==============================================================================
* chop_in_ron.sp  on-resistance of chop_in at VCM
* ==============================================================================

.param vcm = {vdd/2}

vdd  VDD 0 {vdd}
vhi  HI  0 {vdd}
vlo  LO  0 0
vcmr VCMR 0 {vcm}

* ------------------------------------------------------------------------------
* Straight paths on (PS high), 1 mV across each
* ------------------------------------------------------------------------------

vsip SIPA 0 {vcm}
vmsp SIPA SIP 0
vsin SINA 0 {vcm}
vmsn SINA SIN 0
vsop SOP 0 {vcm-1m}
vson SON 0 {vcm-1m}
xstraight VDD 0 SIP SIN SOP SON HI LO LO HI LO HI VCMR chop_in

* ------------------------------------------------------------------------------
* Crossed paths on (PX high), 1 mV across each
* ------------------------------------------------------------------------------

vxip XIPA 0 {vcm}
vmxp XIPA XIP 0
vxin XINA 0 {vcm}
vmxn XINA XIN 0
vxop XOP 0 {vcm-1m}
vxon XON 0 {vcm-1m}
xcrossed VDD 0 XIP XIN XOP XON LO HI HI LO LO HI VCMR chop_in

.control
set num_threads=1
op
let ron = vector(4)
let ron[0] = 1m/i(vmsp)
let ron[1] = 1m/i(vmsn)
let ron[2] = 1m/i(vmxp)
let ron[3] = 1m/i(vmxn)
let worst = vecmax(ron)/1e3
let spread = (vecmax(ron)-vecmin(ron))/vecmax(ron)*100
echo "ron_kohm = $&worst"
echo "ron_spread_pct = $&spread"
.endc
.end
