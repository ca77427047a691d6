ota_pair bench: transconductance of one side of the current-reuse pair
* ==============================================================================
* ota_pair_gm.sp  gm1 = gmn + gmp of ota_pair at its design currents
* ==============================================================================
* The tails carry the first stage's 2 uA, X1P and X1N are held at the level
* that the stage's CMFB sets at typical, and DNP and DNN at the cascode
* sources' typical level, VCN less one cascode Vgs. A differential AC drive
* keeps SP and SN at AC ground, so the currents into X1N and DNN read gm1 of
* one side, and the currents into GP and GN at 100 kHz read the pair's load
* on each summing node and their difference.

.param vgl   = 0.45
.param vx1   = 0.51
.param vdn   = 0.34
.param itail = 2u

* ------------------------------------------------------------------------------
* Supplies, tails and held drains
* ------------------------------------------------------------------------------

vdd  VDD 0 {vdd}
isp  VDD SP {itail}
isn  SN  0  {itail}
vgp  GP  0 dc {vgl} ac 0.5
vgn  GN  0 dc {vgl} ac -0.5
vx1p X1P 0 {vx1}
vx1n X1N 0 {vx1}
vdnp DNP 0 {vdn}
vdnn DNN 0 {vdn}
xdut VDD 0 GP GN SP SN X1P X1N DNP DNN ota_pair

* ------------------------------------------------------------------------------
* Operating point, gm1 and gate load
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let vsp = v(sp)
let vsn = v(sn)
let vdsn = v(dnn) - v(sn)
echo "sp_v = $&vsp"
echo "sn_v = $&vsn"
echo "vds_n_v = $&vdsn"
ac lin 1 1e3 1e3
let gm = abs(real(i(vx1n) + i(vdnn)))/0.5*1e6
let gmp = abs(real(i(vx1p) + i(vdnp)))/0.5*1e6
echo "gm1_us = $&gm"
echo "gm1_us = $&gmp"
ac lin 1 1e5 1e5
let cgate = abs(imag(i(vgp)))/(2*pi*1e5*0.5)*1e15
let cgate_n = abs(imag(i(vgn)))/(2*pi*1e5*0.5)*1e15
let cgate_diff = cgate - cgate_n
echo "cgate_ff = $&cgate"
echo "cgate_ff = $&cgate_n"
echo "cgate_diff_ff = $&cgate_diff"
.endc
.end
