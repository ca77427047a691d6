chop_in bench: phase-edge feedthrough and plate capacitance
* ==============================================================================
* chop_in_feed.sp  edge feedthrough to OP and ON, and their capacitance
* ==============================================================================
* An edge moves PS and PXB down and PX and PSB up by the supply. The AC runs
* drive the four phase gates in those directions at once, with OP and ON held
* by sources, so the currents into OP and ON read the charge that one edge puts
* on each plate per volt, in both phase states. The plate capacitance is read
* in the crossed state.

.param vcm  = {vdd/2}
.param ps   = 1
.param edge = 0
.param plate = 0
.param plate_n = 0

vdd  VDD  0 {vdd}
vip  IP   0 {vcm}
vin  IN   0 {vcm}
vop  OP   0 dc {vcm} ac {plate}
von  ON   0 dc {vcm} ac {plate_n}
vps  PS   0 dc {ps*vdd}     ac {-edge}
vpsb PSB  0 dc {(1-ps)*vdd} ac {edge}
vpx  PX   0 dc {(1-ps)*vdd} ac {edge}
vpxb PXB  0 dc {ps*vdd}     ac {-edge}
vh   HOLD 0 0
vhb  HOLDB 0 {vdd}
vcmr VCM  0 {vcm}
xdut VDD 0 IP IN OP ON PS PSB PX PXB HOLD HOLDB VCM chop_in

* ------------------------------------------------------------------------------
* Feedthrough and plate capacitance in both phase states
* ------------------------------------------------------------------------------

.control
set num_threads=1
let w = 2*pi*1e6
let feed = vector(4)
let cplate = vector(2)

alterparam edge = 1
reset
ac lin 1 1e6 1e6
let feed[0] = imag(i(vop))/w
let feed[1] = imag(i(von))/w

alterparam ps = 0
reset
ac lin 1 1e6 1e6
let feed[2] = imag(i(vop))/w
let feed[3] = imag(i(von))/w

alterparam edge = 0
alterparam plate = 1
reset
ac lin 1 1e6 1e6
let cplate[0] = abs(imag(i(vop)))/w

alterparam plate = 0
alterparam plate_n = 1
reset
ac lin 1 1e6 1e6
let cplate[1] = abs(imag(i(von)))/w

let feed_op = (abs(feed[0]) + abs(feed[2]))/2*1e15
let feed_on = (abs(feed[1]) + abs(feed[3]))/2*1e15
let diff_straight = (abs(feed[0]) - abs(feed[1]))*1e15
let diff_crossed = (abs(feed[2]) - abs(feed[3]))*1e15
let cplate_ff = cplate*1e15
let cplate_op = cplate_ff[0]
let cplate_on = cplate_ff[1]
echo "feed_ff = $&feed_op"
echo "feed_ff = $&feed_on"
echo "feed_diff_ff = $&diff_straight"
echo "feed_diff_ff = $&diff_crossed"
echo "cplate_ff = $&cplate_op"
echo "cplate_ff = $&cplate_on"
.endc
.end
