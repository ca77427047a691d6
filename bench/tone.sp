* tone testbench of the whole amplifier
* ==============================================================================
* tone.sp  gain, THD and power on a 1 kHz tone
* ==============================================================================

.include analog/ota.sp
.include analog/ccia.sp

.param eoff  = 0
.param ampl  = 5m
.param ftone = 1k
.param tone  = 1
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
vep  EP 0 dc {vcm+eoff/2} sin({vcm+eoff/2} {tone*ampl/4} {ftone})
ven  EN 0 dc {vcm-eoff/2} sin({vcm-eoff/2} {-tone*ampl/4} {ftone})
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


* ------------------------------------------------------------------------------
* Servo state search, then the tone
* ------------------------------------------------------------------------------
* Two short runs without the tone give the output offset at two servo
* presets, and the secant sets the preset where the offset is zero. The
* servo itself settles there, but only after seconds.
.control
set wr_singlescale
set wr_vecnames
save outp outn vdd vdd#branch

alterparam tone = 0
alterparam kservo = 10.2
reset
tran 100n 100u 0 250n
let difference = v(outp) - v(outn)
meas tran offset_a avg difference from=50u to=100u > /dev/null

alterparam kservo = 11.2
reset
tran 100n 100u 0 250n
let difference = v(outp) - v(outn)
meas tran offset_b avg difference from=50u to=100u > /dev/null

let slope = offset_b - offset_a
let kfinal = 10.2
if abs(slope) > 1e-3
  let kfinal = 10.2 - offset_a/slope
end
echo "info: servo preset factor $&kfinal"

* The measured period starts 0.2 ms after the presets.
alterparam kservo = $&kfinal
alterparam tone = 1
reset
tran 100n 1.2m 0 250n
wrdata tone.txt v(outp) v(outn) v(vdd) i(vdd)
.endc

.end
