* mismatch testbench of the whole amplifier
* ==============================================================================
* mismatch.sp  input offset and chopping ripple, servo held off
* ==============================================================================

.include analog/ota.sp
.include analog/ccia.sp

.param vcm = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    VDD 0 {vdd}
vss    VSS 0 0
vvcm   VCM 0 {vcm}
vservo SERVO_ON 0 0

* Every sample starts from reset, so the summing nodes start on VG and the
* reset and hold flops are set whatever the operating point would leave.
* RST_N rises at 1 us, and reset clears at the first CLK edge (2.5 us).
vrst   RSTS 0 pwl(0 0 1u 0 1.005u {vdd})
rrst   RSTS RST_N 1k

* ------------------------------------------------------------------------------
* Electrodes at VCM and clock
* ------------------------------------------------------------------------------
rep  VCM INP 5k
ren  VCM INN 5k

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

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------
* In the operating point the choppers are static and Cfb passes no DC, so
* nothing holds the differential output, and a sample with some offset would
* start railed. The outputs and the servo outputs are preset to VCM, the
* reset holds GP and GN on VG, and every other node settles around them.
.ic v(OUTP)={vcm} v(OUTN)={vcm}
.ic v(xdut.sop)={vcm} v(xdut.son)={vcm}

* The truncation tolerance is left at ngspice's default. At 20, sample 19
* stopped with "timestep too small" at the first CLK edge, and four others
* later at INP.

.control
set wr_singlescale
set wr_vecnames
save outp outn xdut.gp xdut.gn xdut.vg

* With the flops held in reset, gmin or source stepping finds the operating
* point in most samples. The others fall back to a short transient, in which
* no .ic holds, and which stopped with "timestep too small" in some samples
* unless the supplies ramp over 1 us in it. The default gmin of 1 pS let
* other samples stop at the first chopping edge, and 1 fS is far below the
* pseudo-resistors' 2 nS.
option gmin=1e-15

* Sample 12 stopped with "timestep too small" at INP at the CLK edge at
* 372.5 us. A 1 fS shunt on every node, as small as gmin, takes it past.
option rshunt=1e15

optran 1 1 1 50n 20u 1u

* The step limit stays at 50 ns, because 100 ns raised the ripple of some
* samples by up to 4 %.
tran 20n 0.4m 0 50n
wrdata mismatch.txt v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.vg)
.endc

.end
