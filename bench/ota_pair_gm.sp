ota_pair bench: transconductance of one side of the current-reuse pair
* ==============================================================================
* ota_pair_gm.sp  gm1 = gmn + gmp of ota_pair at its design currents
* ==============================================================================
* The tails carry the first stage's 2 uA, and X1P and X1N are held at the
* level that the stage's CMFB sets at typical. A differential AC drive keeps
* SP and SN at AC ground, so the current into X1N reads gm1 of one side, and
* the current into GP at 100 kHz reads the pair's load on the summing node.

.param vgl = 0.45
.param vx1 = 0.51
.param itail = 2u

vdd  VDD 0 {vdd}
isp  VDD SP {itail}
isn  SN  0  {itail}
vgp  GP  0 dc {vgl} ac 0.5
vgn  GN  0 dc {vgl} ac -0.5
vx1p X1P 0 {vx1}
vx1n X1N 0 {vx1}
xdut VDD 0 GP GN SP SN X1P X1N ota_pair

.control
set num_threads=1
op
let vsp = v(sp)
let vsn = v(sn)
echo "sp_v = $&vsp"
echo "sn_v = $&vsn"
ac lin 1 1e3 1e3
let gm = abs(real(i(vx1n)))/0.5*1e6
let gmp = abs(real(i(vx1p)))/0.5*1e6
echo "gm1_us = $&gm"
echo "gm1_us = $&gmp"
ac lin 1 1e5 1e5
let cgate = abs(imag(i(vgp)))/(2*pi*1e5*0.5)*1e15
echo "cgate_ff = $&cgate"
.endc
.end
