* tone testbench of the whole amplifier
* ==============================================================================
* tone.sp  gain, THD and power on a 1 kHz tone
* ==============================================================================

.include analog/ota.sp
.include analog/ccia.sp

.param eoff  = 0
.param ampl  = 5m
.param ftone = 1k
.param vcm   = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    VDD 0 {vdd}
vss    VSS 0 0
vvcm   VCM 0 {vcm}
vrst   RST_N 0 {vdd}
vservo SERVO_ON 0 {vdd}

* ------------------------------------------------------------------------------
* Electrodes and clock
* ------------------------------------------------------------------------------
* The tone and the offset are split evenly between the two electrodes.
vep  EP 0 dc {vcm+eoff/2} sin({vcm+eoff/2} {ampl/4} {ftone})
ven  EN 0 dc {vcm-eoff/2} sin({vcm-eoff/2} {-ampl/4} {ftone})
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

.include bench/clock_state.inc
.include bench/preset.inc

* The measured period starts 0.2 ms after the presets.
.control
set wr_singlescale
set wr_vecnames
save outp outn vdd vdd#branch xdut.gp xdut.gn

* gmin as in mismatch, far below the pseudo-resistors' conductance
option gmin=1e-15
tran 20n 1.2m 0 50n
wrdata tone.txt v(outp) v(outn) v(vdd) i(vdd) v(xdut.gp) v(xdut.gn)
.endc

.end
