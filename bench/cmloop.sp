* common-mode loop gains of the OTA and the servo
* ==============================================================================
* cmloop.sp  common-mode loop gains, switches in one phase
* ==============================================================================
* The OTA is built here from its leaf cells, wired as in ota.sp, so that its
* two common-mode loops can be opened: the first-stage CMFB at its sense
* inputs, and the output CMFB at CMC. The servo is its servo_open form,
* which brings the gates of its two sets of common-mode sinks out to pins:
* the output CMFB at vcmc, and the integrating-node CMFB at vxc. Each break uses
* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), driven in
* common mode.

* ------------------------------------------------------------------------------
* Supplies, references, static clocks
* ------------------------------------------------------------------------------

vdd   VDD 0 {vdd}
vcm   VCM 0 {vdd/2}
vhi   HI  0 {vdd}
vlo   LO  0 0

* ------------------------------------------------------------------------------
* Amplifier in its feedback network
* ------------------------------------------------------------------------------

rsp   VCM INP 5k
rsn   VCM INN 5k

* chop_in straight
xbias    VDD 0 NB PB VG bias
xchop_in VDD 0 INP INN CIP CIN HI LO LO HI LO HI VCM chop_in
xcaps    CIP CIN FBP FBN DSP DSN GP GN 0 cap_array
xpseudo  VDD 0 GP GN VG OUTP OUTN LO HI pseudo_res
xchop_fb VDD 0 OUTN OUTP FBP FBN HI LO chopper

* OTA, P1 held high
xpair    VDD 0 GP GN SP SN X1P X1N DNP DNN              ota_pair
xstage1  VDD 0 NB PB GP GN SP SN DNP DNN X1P X1N S1P S1N ota_stage1
xchop_dm VDD 0 X1P X1N X2P X2N HI LO          chopper
xstage2  VDD 0 NB PB X2P X2N OUTP OUTN CMCS   ota_stage2
xcmfb    VDD 0 NB PB OUTP OUTN VCM CMCF HI LO LO HI  cmfb

* servo released from reset by the timer below, chop_srv straight
xservo    VDD 0 NB PB OUTP OUTN VCM SRV SRVB SOP SON CMR CMF XCR XCF servo_open
xchop_srv VDD 0 SOP SON DSP DSN HI LO LO HI LO HI VCM chop_srv

* DC paths for .op only
* Newton fails with the servo in place, so the op comes from a 5 ms
* transient, and every DC path must settle well within it. 10 Mohm to VG
* defines the summing nodes against the MIM series resistance (pole near
* 2 kHz). 1 Gohm across each Cfb closes the differential loop at DC with
* Rfb/Rdc = 100, the gain of Cin/Cfb, so its corner (about 2 kHz) sits
* beside that pole and far below the OTA's common-mode crossovers. With
* 100 Gohm the time constant was 8 ms, and the start-up's differential kick
* was still on the output at the end of the transient. 1 Tohm across each
* Cdsl closes the servo loop at DC too, so the integrator holds the output
* offset at zero instead of railing. It is that high because the Cdsl
* plates sit near VDD/3, about 80 mV below VG, and must not pull the
* summing nodes towards them.
rdc_p GP  VG 10meg
rdc_n GN  VG 10meg
rfb_p FBP GP 1g
rfb_n FBN GN 1g
rds_p DSP GP 1t
rds_n DSN GN 1t

* Servo reset timer
* The integrating nodes hold their common-mode charge on 40 pF against pA
* sinks, so a transient that starts with the servo running leaves them
* wherever the start-up put them, for seconds. The servo is therefore held
* in reset for the first 3 ms of the op transient, as it is held in
* operation, and Cint starts from X at vx. ngspice's transient op does not
* advance time-dependent sources, so an RC (1 Mohm, 4.5 nF) times the
* release. At 3 ms vx has settled under its reset load, and by 5 ms both
* switch gates are at their rails.
rrel  HI  REL 1meg
crel  REL 0   4.5n
bsrv  SRV  0  v = {vdd/2}*(1 + tanh((v(REL) - {vdd/2})/0.02))
bsrvb SRVB 0  v = {vdd/2}*(1 - tanh((v(REL) - {vdd/2})/0.02))

cl_p  OUTP 0 2p
cl_n  OUTN 0 2p

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------

* first-stage CMFB, at its sense inputs
vra_p AXP X1P 0
via_p AYP AXP 0 ac 0
vfa_p AYP S1P 0
iia_p 0   AYP 0 ac 0
vra_n AXN X1N 0
via_n AYN AXN 0 ac 0
vfa_n AYN S1N 0
iia_n 0   AYN 0 ac 0

* output CMFB, at CMC
vrb   BX  CMCF 0
vib   BY  BX   0 ac 0
vfb   BY  CMCS 0
iib   0   BY   0 ac 0

* servo output CMFB, at vcmc
vrc   CX  CMR  0
vic   CY  CX   0 ac 0
vfc   CY  CMF  0
iic   0   CY   0 ac 0

* servo integrating-node CMFB, at vxc
vrd   DX  XCR  0
vid   DY  DX   0 ac 0
vfd   DY  XCF  0
iid   0   DY   0 ac 0

* ------------------------------------------------------------------------------
* Servo with its common-mode loops opened
* ------------------------------------------------------------------------------

* servo_open sits in the servo's own file, and no instance here names the
* servo cell, so the file is included by hand.
.include analog/servo.sp

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* The servo loops run in pA and nA, so their sweep starts at 1 mHz. A loop
* counts as measured only when its gain starts above 0 dB with negative
* feedback and ends below 0 dB inside the sweep. A loop with no crossover,
* or one still above 0 dB at 100 MHz, withholds pm_deg, because a
* common-mode loop below unity gain holds nothing. The margin is taken at
* every crossing and the worst one is kept.
.control
set num_threads=1

* Newton and both steppings fail once the servo is in place, so the op is
* taken from a 5 ms transient alone, with the servo released at 3 ms.
* Every analysis below repeats that transient. Steps of 1 us and 2 us
* gave the same margins to 0.001 deg at tt and ss_hot, so the longer step
* is taken for half the run time.
optran 0 0 0 2u 5m 0
save v(GP) v(GN) v(VG) v(OUTP) v(OUTN) v(VCM) v(SOP) v(SON)
+ v(xservo.xp) v(xservo.xn) v(xservo.vx) v(XCR) v(SRVB)
+ v(AXP) v(AXN) v(AYP) v(AYN) v(BX) v(BY) v(CX) v(CY) v(DX) v(DY)
+ i(vra_p) i(vra_n) i(vfa_p) i(vfa_n) i(vrb) i(vfb) i(vrc) i(vfc) i(vrd) i(vfd)

op
let vocm = (v(OUTP) + v(OUTN))/2 - v(VCM)
let vodm = v(OUTP) - v(OUTN)
let vgcm = (v(GP) + v(GN))/2 - v(VG)
let socm = (v(SOP) + v(SON))/2 - v(VCM)*2/3
let sodm = v(SOP) - v(SON)
let xpl  = v(xservo.xp)
let xnl  = v(xservo.xn)
let vxl  = v(xservo.vx)
let vxcl = v(XCR)
let rstl = v(SRVB)
set sane = 0
if (abs(vocm) lt 0.02) and (abs(vodm) lt 0.02) and (abs(vgcm) lt 0.02)
  set sane = 1
end
echo "info: output cm error $&vocm V, differential $&vodm V"
echo "info: servo output cm error $&socm V, differential $&sodm V"
echo "info: summing nodes $&vgcm V from VG"
echo "info: integrating nodes xp $&xpl V, xn $&xnl V, vx $&vxl V, sink gates $&vxcl V"
echo "info: servo reset gate $&rstl V"

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------

set names = ( first-stage output servo-output servo-integrator )
set measured = 1
set pmin = 1000
foreach loop 1 2 3 4

  * voltage injection, then current injection
  if $loop eq 1
    alter @via_p[acmag] = 1
    alter @via_n[acmag] = 1
    ac dec 20 1 100meg
    let tv = -(v(AXP) + v(AXN))/(v(AYP) + v(AYN))
    set pv = $curplot
    alter @via_p[acmag] = 0
    alter @via_n[acmag] = 0
    alter @iia_p[acmag] = 1
    alter @iia_n[acmag] = 1
    ac dec 20 1 100meg
    let ti = (i(vra_p) + i(vra_n))/(i(vfa_p) + i(vfa_n))
    alter @iia_p[acmag] = 0
    alter @iia_n[acmag] = 0
  end
  if $loop eq 2
    alter @vib[acmag] = 1
    ac dec 20 1 100meg
    let tv = -v(BX)/v(BY)
    set pv = $curplot
    alter @vib[acmag] = 0
    alter @iib[acmag] = 1
    ac dec 20 1 100meg
    let ti = i(vrb)/i(vfb)
    alter @iib[acmag] = 0
  end
  if $loop eq 3
    alter @vic[acmag] = 1
    ac dec 20 1m 100meg
    let tv = -v(CX)/v(CY)
    set pv = $curplot
    alter @vic[acmag] = 0
    alter @iic[acmag] = 1
    ac dec 20 1m 100meg
    let ti = i(vrc)/i(vfc)
    alter @iic[acmag] = 0
  end
  if $loop eq 4
    alter @vid[acmag] = 1
    ac dec 20 1m 100meg
    let tv = -v(DX)/v(DY)
    set pv = $curplot
    alter @vid[acmag] = 0
    alter @iid[acmag] = 1
    ac dec 20 1m 100meg
    let ti = i(vrd)/i(vfd)
    alter @iid[acmag] = 0
  end
  let tl  = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)

  * phase referred to the low end of the sweep
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let tph = tph - 360*floor((tph[0] + 180)/360)
  let fr  = real(frequency)
  let nf  = length(fr) - 1
  let low = tdb[0]
  let top = tdb[nf]
  let ph0 = tph[0]

  * every 0 dB crossing, worst margin kept
  let nc  = 0
  let pmw = 1000
  let fcw = 0
  let k   = 0
  while k lt nf
    if ((tdb[k] ge 0) and (tdb[k+1] lt 0)) or ((tdb[k] lt 0) and (tdb[k+1] ge 0))
      let x   = tdb[k]/(tdb[k] - tdb[k+1])
      let fx  = exp(ln(fr[k]) + x*(ln(fr[k+1]) - ln(fr[k])))
      let pmx = 180 + tph[k] + x*(tph[k+1] - tph[k])
      let nc  = nc + 1
      if pmx lt pmw
        let pmw = pmx
        let fcw = fx
      end
    end
    let k = k + 1
  end

  set name = $names[$loop]
  set ok = 1
  if (low le 0) or (abs(ph0) ge 90)
    set ok = 0
    echo "info: $name CM loop starts at $&low dB, phase $&ph0 deg, so it has no negative-feedback gain at the low end and counts as unmeasured"
  end
  if top ge 0
    set ok = 0
    echo "info: $name CM loop is still at $&top dB at the top of the sweep and counts as unmeasured"
  end
  if nc eq 0
    set ok = 0
    echo "info: $name CM loop gain never crosses 0 dB (from $&low to $&top dB) and counts as unmeasured"
  end
  if $ok eq 1
    set pmv = "$&pmw"
    echo "info: $name CM loop crossover $&fcw Hz, margin $&pmw deg, $&nc crossing(s), low-end gain $&low dB"
    if $pmv lt $pmin
      set pmin = $pmv
    end
  else
    set measured = 0
  end
end

if ($sane eq 1) and ($measured eq 1)
  echo "pm_deg = $pmin"
end
.endc

.end
