servo block bench: Gm, full-scale current and drift with chop_srv and Cdsl
* ==============================================================================
* servo.sp  servo block bench
* ==============================================================================

.param eoff = 0.05
.param vcm  = {vdd/2}
.param vgl  = 0.45
.param cint = 39.9p

* supplies and bias; the servo has its own supply source for its current
vdd  VDD 0 {vdd}
vdds VDDS 0 {vdd}
vvcm VCM 0 {vcm}
ibn  VDD NB 250n
xnb  NB NB 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibp  PB 0 250n
xpb  PB PB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* servo enable, held high
vsrv  SRV  0 {vdd}
vsrvb SRVB 0 0

* amplifier outputs
vin  OUTP OUTN dc 0
rcm  OUTN VCM 1

* chopping phase, 100 kHz with 5 ns edges
vch  CH  0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
vchb CHB 0 pulse({vdd} 0 0 5n 5n 4.995u 10u)

xservo VDDS 0 NB PB OUTP OUTN VCM SRV SRVB SOP SON servo
xchop  VDD 0 SOP SON DSP DSN CH CHB chopper

* Cdsl, 10 units per side, top plate on the summing-node stand-in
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

* summing nodes: Cin plus Cfb, about 8.5 pF each, to a VG-level source
vgl  GL 0 {vgl}
xcs_p GP GL cap_cmim w=75u l=75u
xcs_n GN GL cap_cmim w=75u l=75u

* eoff as a node, so that the control section can read it
veoff EO 0 {eoff}

* state that cancels eoff, integrating nodes at the vx level
.param vxl = 0.41
.ic v(SOP)={vcm-5*eoff} v(SON)={vcm+5*eoff} v(GP)={vgl} v(GN)={vgl}
.ic v(xservo.xp)={vxl} v(xservo.xn)={vxl}

.control
set num_threads=1
set nomoremode
save v(SOP) v(SON) v(xservo.xp) v(xservo.xn) v(EO) v(VCM) v(VDD) i(vdds)

* ---------------------------------------------------------------------------
* drift, chopping, inputs at zero
* ---------------------------------------------------------------------------
tran 20n 200u
let sd = v(SOP)-v(SON)
let sc = (v(SOP)+v(SON))/2
let xc = (v(xservo.xp)+v(xservo.xn))/2
meas tran d1 avg sd from=80u to=120u
meas tran d2 avg sd from=160u to=200u
meas tran cmo avg sc from=160u to=200u
meas tran xcm avg xc from=160u to=200u
meas tran idd avg i(vdds) from=160u to=200u
meas tran eo find v(EO) at=200u
meas tran vc find v(VCM) at=200u
let drift = (d2 - d1)/0.08
let dso = d2 + 10*eo
let cmerr = abs(cmo - vc)
let fail = 0
echo "info: so_diff $&d2 V, mean error to -10 eoff $&dso V, so_cm $&cmo V, x_cm $&xcm V"
if cmerr > 0.05
  let fail = 1
end
if abs(dso) > 0.1
  let fail = 1
end
if fail = 0
  echo "drift_mv_per_ms = $&drift"
  let iservo = -idd*1e6
  echo "idd_ua = $&iservo"
end

* ---------------------------------------------------------------------------
* Gm and full-scale current from the integrator slope, chopper held straight
* ---------------------------------------------------------------------------
meas tran vv find v(VDD) at=200u
alter @vch[pulse]  = [ $&vv $&vv 0 5n 5n 4.995u 10u ]
alter @vchb[pulse] = [ 0 0 0 5n 5n 4.995u 10u ]
alter @vin[pwl] = [ 0 0.3 8m 0.3 8.01m -0.3 16m -0.3 16.01m 0.8 24m 0.8 24.01m -0.8 32m -0.8 ]
tran 20u 32m
let so = v(SOP)-v(SON)
let socm = (v(SOP)+v(SON))/2
meas tran cmg avg socm from=3m to=16m
meas tran vcg find v(VCM) at=16m
meas tran a1 find so at=2m
meas tran a2 find so at=7.9m
meas tran b1 find so at=10m
meas tran b2 find so at=15.9m
meas tran c1 find so at=18m
meas tran c2 find so at=23.9m
meas tran e1 find so at=26m
meas tran e2 find so at=31.9m
let sa = (a2 - a1)/5.9m
let sb = (b2 - b1)/5.9m
let sf = (c2 - c1)/5.9m
let se = (e2 - e1)/5.9m
let gm = (sa - sb)/2*39.9p/0.3*1e12
let ifs = abs(sf - se)/2*39.9p/2*1e12
echo "info: slopes $&sa $&sb $&sf $&se V/s"
let ok = 0
if sa*sb < 0
  let ok = 1
end
if abs(cmg - vcg) > 0.05
  let ok = 0
end
if ok
  echo "gm_ps = $&gm"
  echo "ifs_pa = $&ifs"
end
.endc
.end
