servo block testbench: edge settling, leakage, Gm, full scale and corner
* ==============================================================================
* servo.sp  servo block testbench
* ==============================================================================

.param eoff = 0.05
.param vcm  = {vdd/2}
.param vgl  = 0.45
.param kin  = 10.2

* ------------------------------------------------------------------------------
* Supplies, bias and clocks
* ------------------------------------------------------------------------------

* the servo has a supply source of its own, for its current
vdd   VDD  0 {vdd}
vdds  VDDS 0 {vdd}
vvcm  VCM  0 {vcm}
vrst  RST_N 0 {vdd}
vson  SERVO_ON 0 {vdd}

* the chip's own bias, so that settling, Gm and full scale follow the corner
xbias VDD 0 NB PB VG bias

* clock generator on a 100 kHz CLK through 1 kohm
vclk  CLKS 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u 10u)
rclk  CLKS CLK 1k
xdut  VDD 0 CLK RST_N SERVO_ON CH CHB PS PSB PX PXB HOLD HOLDB
+     P1 P1B P2 P2B RST RSTB SRV SRVB SPS SPSB SPX SPXB clockgen
.ic v(xdut.xfrst.a)=0     v(xdut.xfrst.s)=0
.ic v(xdut.xfhld.a)=0     v(xdut.xfhld.s)=0
.ic v(xdut.xfsrv.a)={vdd} v(xdut.xfsrv.s)={vdd}

* ------------------------------------------------------------------------------
* Servo and its load
* ------------------------------------------------------------------------------

* amplifier outputs, differential vin
vin   OUTP OUTN dc 0
rcm   OUTN VCM 1

xservo VDDS 0 NB PB OUTP OUTN VCM SRV SRVB SOP SON servo
xchop  VDD 0 SOP SON DSP DSN SPS SPSB SPX SPXB SRVB SRV VCM chop_srv

* Cdsl, 10 units a side, top plate on the summing node
xcd_p0 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p1 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p2 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p3 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p4 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p5 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p6 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p7 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p8 GP DSP cap_cmim w=7.4u l=7.4u
xcd_p9 GP DSP cap_cmim w=7.4u l=7.4u
xcd_n0 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n1 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n2 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n3 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n4 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n5 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n6 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n7 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n8 GN DSN cap_cmim w=7.4u l=7.4u
xcd_n9 GN DSN cap_cmim w=7.4u l=7.4u

* summing-node stand-in: Cin plus Cfb, about 8.6 pF a side, to a VG-level source
vgl   GL 0 {vgl}
xcs_p GP GL cap_cmim w=75u l=75u
xcs_n GN GL cap_cmim w=75u l=75u

* eoff as a node, so that the control section can read it
veoff EO 0 {eoff}

* settled state from the capacitor ratio, around the buffer level of VDD/3,
* with the integrator OTA's input offset for its gain of about 36
.param vxl = 0.40
.ic v(GP)={vgl} v(GN)={vgl}
.ic v(SOP)={vdd/3-kin*eoff/2} v(SON)={vdd/3+kin*eoff/2}
.ic v(xservo.iop)={vdd/3-kin*eoff/2} v(xservo.ion)={vdd/3+kin*eoff/2}
.ic v(xservo.xp)={vxl+0.14*eoff} v(xservo.xn)={vxl-0.14*eoff}

* Buffer nodes at their levels too. Left free at ss_cold, they stop Newton,
* gmin and source stepping, and the transient op that follows drops every
* preset.
.ic v(xservo.bya)=0.33 v(xservo.byb)=0.33 v(xservo.bda)=0.32 v(xservo.bdb)=0.32
.ic v(xservo.bza)={vdd-0.46} v(xservo.bzb)={vdd-0.46}
.ic v(xservo.bsa)={vdd/3-kin*eoff/2+0.42} v(xservo.bsb)={vdd/3+kin*eoff/2+0.42}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Edge settling is read on the PS edges from 20 us, after the buffers and the
* common-mode loops have left their presets. The leakage is the change of the
* charge on Cint, (xp - xn) - (iop - ion), between two whole-period windows
* 100 us apart. The integrator OTA's own gain moves both terms together as
* the integrating-node level creeps, so iop - ion alone overstates it. Gm
* and full scale come from integrator slopes with the clock held, over 5.9 ms
* windows at vin = +-0.3 V and +-0.8 V.
.control
set num_threads=1
set nomoremode
let cint = 39.9p
let kin  = 10.2

* ---- edge settling and leakage, inputs at zero ----
save v(SOP) v(SON) v(PS) v(EO) v(xservo.iop) v(xservo.ion) v(xservo.xp) v(xservo.xn) i(vdds)
tran 5n 140u 0 5n
linearize v(SOP) v(SON) v(PS) v(EO) v(xservo.iop) v(xservo.ion) v(xservo.xp) v(xservo.xn) i(vdds)
let sd   = v(SOP) - v(SON)
let psv  = v(PS)
let tv   = time
let e    = v(EO)[0]
let half = 0.5*vecmin(psv) + 0.5*vecmax(psv)
let worst = -1
let edges = 0
let settled = 0
let k = 4000
while k lt 9000
  if (psv[k] - half)*(psv[k+1] - half) lt 0

    * settled value, mean over the last microsecond of the half-period
    let lo = k + 760
    let hi = k + 960
    let settled = mean(sd[lo,hi])
    let last = k
    let j = k + 1
    while j le hi
      if abs(sd[j] - settled) gt 1m
        let last = j
      end
      let j = j + 1
    end
    let took = (tv[last] - tv[k])*1e6
    if took gt worst
      let worst = took
    end
    let edges = edges + 1
    let k = k + 900
  end
  let k = k + 1
end
echo "info: eoff $&e V, $&edges edges read, settled SOP - SON $&settled V"
if (edges lt 4) or (abs(settled + kin*e) gt 0.05)
  echo "info: edge run not in its operating state, no settle_us"
else
  echo "settle_us = $&worst"
end

let io  = v(xservo.iop) - v(xservo.ion)
let qx  = v(xservo.xp) - v(xservo.xn) - io
let w1  = mean(io[6000,7999])
let q1  = mean(qx[6000,7999])
let q2  = mean(qx[26000,27999])
let leak = (q2 - q1)/100u*cint/2*1e12
let iservo = -mean(i(vdds))*1e6
echo "info: iop - ion $&w1 V, servo supply $&iservo uA"
if abs(w1 + kin*e) lt 0.05
  echo "leak_pa = $&leak"
else
  echo "info: integrator outputs not at their preset, no leak_pa"
end

* ---- Gm and full scale, clock held low ----

* vin starts at zero, because the op of an integrator fed a step has no
* solution and the transient op that follows drops the presets
alter @vclk[pulse] = [ 0 0 0 5n 5n 1 2 ]
alter @vin[pwl] = [ 0 0 0.1m 0.3 8m 0.3 8.1m -0.3 16m -0.3 16.1m 0.8 24m 0.8 24.1m -0.8 32m -0.8 ]
save v(xservo.iop) v(xservo.ion)
tran 20u 32m 0 20u
linearize v(xservo.iop) v(xservo.ion)
let so = v(xservo.iop) - v(xservo.ion)
let a1 = so[100]
let a2 = so[395]
let b1 = so[500]
let b2 = so[795]
let c1 = so[900]
let c2 = so[1195]
let d1 = so[1300]
let d2 = so[1595]
let sa = (a2 - a1)/5.9m
let sb = (b2 - b1)/5.9m
let sc = (c2 - c1)/5.9m
let sf = (d2 - d1)/5.9m
echo "info: iop - ion slopes $&sa, $&sb at +-0.3 V and $&sc, $&sf V/s at +-0.8 V"

* A positive output walks iop - ion down. Gm is taken on the differential
* slope, as in the corner (Cdsl/Cfb) Gm/(2 pi Cint), and the full scale is the
* current into one integrating node.
let gm  = (sb - sa)/2*cint/0.3*1e12
let hp  = 10*(sb - sa)/2/0.3/(2*pi)
let ifs = (sf - sc)/2*cint/2*1e12
if (sb gt sa) and (sf - sc gt sb - sa) and (abs(a1 + kin*e) lt 0.05)
  echo "gm_ps = $&gm"
  echo "hp_hz = $&hp"
  echo "fullscale_pa = $&ifs"
else
  echo "info: slopes out of order, no Gm figures"
end
.endc

.end
