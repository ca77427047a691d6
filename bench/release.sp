* reset-release testbench of the whole amplifier
* ==============================================================================
* release.sp  summing-node difference after reset release
* ==============================================================================

.include analog/ota.sp
.include analog/ccia.sp

.param eoff = 0.05
.param vcm  = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    VDD 0 {vdd}
vss    VSS 0 0
vvcm   VCM 0 {vcm}
vservo SERVO_ON 0 0

* RST_N rises mid-period, so the release waits for the next CLK edge.
vrst   RSTS 0 pwl(0 0 21u 0 21.005u {vdd})
rrst   RSTS RST_N 1k

* ------------------------------------------------------------------------------
* Electrodes with their offset, and clock
* ------------------------------------------------------------------------------
vep  EP 0 {vcm+eoff/2}
ven  EN 0 {vcm-eoff/2}
rep  EP INP 5k
ren  EN INN 5k

* pad, ESD and routing capacitance of each input pin
cpadp INP 0 1p
cpadn INN 0 1p

.include bench/clock_source.inc

* ------------------------------------------------------------------------------
* Amplifier and loads
* ------------------------------------------------------------------------------
xdut VDD VSS INP INN VCM CLK SERVO_ON RST_N OUTP OUTN ccia
coutp OUTP 0 2p
coutn OUTN 0 2p


* Mean over ten whole chopping periods, well after the release.
.control
save xdut.gp xdut.gn

* The step limit stays at 50 ns, because 100 ns moved the figure by 6 %.
tran 20n 200u 0 50n
let difference = v(xdut.gp) - v(xdut.gn)
meas tran gpgn avg difference from=100u to=200u > /dev/null
let gpgn_uv = abs(gpgn)*1e6
echo "gpgn_uv = $&gpgn_uv"
.endc

.end
