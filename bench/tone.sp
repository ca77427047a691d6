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

vclk CLKS 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u 10u)
rclk CLKS CLK 1k

* ------------------------------------------------------------------------------
* Amplifier and loads
* ------------------------------------------------------------------------------
xdut VDD VSS INP INN VCM CLK SERVO_ON RST_N OUTP OUTN ccia
coutp OUTP 0 2p
coutn OUTN 0 2p

.include bench/clock_state.inc
.include bench/preset.inc

* The truncation tolerance is 20 against ngspice's 7, which takes out about
* a fifth of the time points at the chopping edges. Newton's tolerances,
* which hold the charge on the summing nodes, still follow reltol. At 30
* and a 250 ns step limit, the edge at 272.5 us put a 0.7 mV step on GP - GN
* in two mismatch samples.
.options trtol=20

* The measured period starts 0.2 ms after the presets.
.control
set wr_singlescale
set wr_vecnames
save outp outn vdd vdd#branch xdut.gp xdut.gn

* A 250 ns step limit stopped the run at ff_hot with "timestep too small"
* at INP, and cut the edge residue area by a tenth.
tran 20n 1.2m 0 100n
wrdata tone.txt v(outp) v(outn) v(vdd) i(vdd) v(xdut.gp) v(xdut.gn)
.endc

.end
