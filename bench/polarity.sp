* polarity check of the servo loop
* ==============================================================================
* polarity.sp  sign of the whole servo loop
* ==============================================================================

.include analog/ota.sp
.include analog/ccia.sp

* The servo starts from its eoff = 0 state while the electrodes carry eimp,
* so the output sits near 100 eimp and the servo must walk SOP - SON away
* from zero with the opposite sign.
.param eoff = 0
.param emag = 5m
.param side = 1
.param eimp = {side*emag}
.param vcm  = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd    VDD 0 {vdd}
vss    VSS 0 0
vvcm   VCM 0 {vcm}
vrst   RST_N 0 {vdd}
vservo SERVO_ON 0 {vdd}

* eimp as a node, so that the control section can read it
veimp  EI 0 {eimp}

* ------------------------------------------------------------------------------
* Electrodes and clock
* ------------------------------------------------------------------------------

vep  EP 0 {vcm+eimp/2}
ven  EN 0 {vcm-eimp/2}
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


* Outputs start at 100 eimp. With Cin and Cfb charged at that level in the
* first phase, both phases hold the same summing-node charge, so the run
* starts close to steady chopping instead of settling from zero.
.ic v(OUTP)={vcm+50*eimp} v(OUTN)={vcm-50*eimp}

* ------------------------------------------------------------------------------
* Runs, one per sign of eimp
* ------------------------------------------------------------------------------

* Windows are three whole chopping periods (3000 points of 10 ns) at 30, 75
* and 120 us. The first 30 us are skipped because the servo output common
* mode and the integrating nodes settle from their presets there, and that
* step leaks into SOP - SON.
.control
set num_threads=1
save v(outp) v(outn) v(xdut.sop) v(xdut.son) v(vcm) v(ei)

* gmin as in mismatch, far below the pseudo-resistors' conductance
option gmin=1e-15

set valid = 1
foreach pass 1 2
  if $pass eq 2
    alterparam side = -1
    reset
  end
  * The step limit stays at 50 ns, because 100 ns moved the figure at
  * ss_cold by 8 %.
  tran 10n 150u 0 50n
  linearize v(outp) v(outn) v(xdut.sop) v(xdut.son) v(vcm) v(ei)

  let sd = v(xdut.sop) - v(xdut.son)
  let od = v(outp) - v(outn)
  * the servo buffers sit at VDD/3
  let sc = (v(xdut.sop) + v(xdut.son))/2 - v(vcm)*2/3
  let e  = v(ei)[0]
  let w1 = mean(sd[3000,5999])
  let w2 = mean(sd[7500,10499])
  let w3 = mean(sd[12000,14999])
  let odw = mean(od[12000,14999])
  let scw = mean(sc[12000,14999])
  let early = (w2 - w1)/45u
  let late  = (w3 - w2)/45u
  let slope = (w3 - w1)/90u

  * input-referred rate through Cdsl/Cin = 0.1, positive towards zero offset
  let corr  = -(slope*0.1)/e
  echo "info: eimp $&e V, output $&odw V, servo output cm error $&scw V"
  echo "info: SOP-SON slope $&slope V/s (early $&early, late $&late), correction $&corr 1/s"

  * valid only with a working amplifier and a slope that holds its sign
  if (odw/e lt 80) or (odw/e gt 120) or (abs(scw) gt 0.05)
    set valid = 0
    echo "info: amplifier not in its operating range, no figure"
  end
  if (early*late le 0) or (abs(late) lt 0.5*abs(early)) or (abs(late) gt 2*abs(early))
    set valid = 0
    echo "info: slope not resolved over the run, no figure"
  end

  if $pass eq 1
    set corr_a  = "$&corr"
    set slope_a = "$&slope"
  else
    set corr_b  = "$&corr"
    set slope_b = "$&slope"
  end
end

* the worse sign is printed
if $valid eq 1
  if $corr_b lt $corr_a
    echo "correction = $corr_b"
    echo "slope_v_per_s = $slope_b"
  else
    echo "correction = $corr_a"
    echo "slope_v_per_s = $slope_a"
  end
end
.endc

.end
