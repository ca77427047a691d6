* loop gain of the OTA in its feedback network
* ==============================================================================
* loop.sp  differential loop gain, choppers in one phase
* ==============================================================================
* The loop is broken at the OTA inputs by Middlebrook's double injection: a
* series voltage source and a shunt current source, each driven differentially
* in its own AC run, give T = (Tv Ti - 1)/(Tv + Ti + 2) with both sides loaded.
* The OTA is built from its cells, wired as in ota.sp, so that a third source
* can sit in series with the second stage's input.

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

vep   EP  VCM 0 ac 0
ven   EN  VCM 0 ac 0
rsp   EP  INP 5k
rsn   EN  INN 5k

* chop_in straight, CMFB in P1, servo plates at VCM
xbias    VDD 0 NB PB VG bias
xchop_in VDD 0 INP INN CIP CIN HI LO LO HI LO HI VCM chop_in
xcaps    CIP CIN FBP FBN VCM VCM GPA GNA 0 cap_array
xpseudo  VDD 0 GPA GNA VG OUTP OUTN LO HI pseudo_res
xchop_fb VDD 0 OUTN OUTP FBP FBN HI LO chopper

* OTA, chop_dm straight, CMFB in P1
xpair    VDD 0 GPO GNO SP SN X1P X1N DNP DNN            ota_pair
xstage1  VDD 0 NB PB GPO GNO SP SN DNP DNN X1P X1N X1P X1N ota_stage1
xchop_dm VDD 0 X1P X1N X2P X2N HI LO                    chopper
vs2_p    X2S X2P 0 ac 0
vs2_n    X2T X2N 0 ac 0
xstage2  VDD 0 NB PB X2S X2T OUTP OUTN CMC              ota_stage2
xcmfb    VDD 0 NB PB OUTP OUTN VCM CMC HI LO LO HI      cmfb

* DC path for .op only
* Cfb passes no DC, and the open-loop OTA would park its outputs wherever the
* solver tolerance puts them, so 100 Gohm across each Cfb closes the
* differential loop at DC against the pseudo-resistors (corner near 20 Hz).
rfb_p FBP GPA 100g
rfb_n FBN GNA 100g

cl_p  OUTP 0 2p
cl_n  OUTN 0 2p

* Newton starts from the typical levels, which keeps it away from the bias
* loop's zero-current state and the nA stacks of the pseudo-resistor drive.
.nodeset v(NB)=0.27 v(PB)={vdd-0.43} v(VG)=0.47 v(GPA)=0.47 v(GNA)=0.47
.nodeset v(SP)=0.79 v(SN)=0.21 v(DNP)=0.34 v(DNN)=0.34 v(X1P)=0.52 v(X1N)=0.52
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(CMC)={vdd-0.43}
.nodeset v(xpseudo.vpr)=0.2 v(xstage1.vcn)=0.58
.nodeset v(xstage1.rma)=0.16 v(xstage1.rmb)=0.06

* ------------------------------------------------------------------------------
* Loop break at GP and GN
* ------------------------------------------------------------------------------

vret_p GPX GPA 0
vinj_p GPY GPX 0 ac 0.5
vfwd_p GPY GPO 0
iinj_p 0   GPY 0 ac 0

vret_n GNX GNA 0
vinj_n GNY GNX 0 ac -0.5
vfwd_n GNY GNO 0
iinj_n 0   GNY 0 ac 0

.control
set num_threads=1

* Newton often fails here, and ngspice's default fallback, a 10 us
* transient, leaves the summing nodes far from their level, because the
* pseudo-resistors hold them with a time constant of milliseconds. A gmin of
* 1 fS, far below the pseudo-resistors' 2 nS, converges at most corners. When
* the summing nodes still come out more than 20 mV from VG, or the outputs
* more than 20 mV from their levels, the operating point is taken again from a
* 20 ms transient, which is slow but settles. At ss_bcs Newton fails and
* ngspice's own short transient left the output common mode 20 mV low.
option gmin=1e-15
op
let vgerr = abs((v(GPA) + v(GNA))/2 - v(VG))
let vocm  = (v(OUTP) + v(OUTN))/2 - v(VCM)
let vodm  = v(OUTP) - v(OUTN)
if (vgerr gt 0.02) or (abs(vocm) gt 0.02) or (abs(vodm) gt 0.02)
  echo "info: summing nodes $&vgerr V from VG, outputs $&vocm and $&vodm V after Newton, operating point taken from a 20 ms transient"
  optran 0 0 0 1u 20m 0
  op
end
let vocm  = (v(OUTP) + v(OUTN))/2 - v(VCM)
let vodm  = v(OUTP) - v(OUTN)
let vgerr = abs((v(GPA) + v(GNA))/2 - v(VG))
set sane = 0
if (abs(vocm) lt 0.02) and (abs(vodm) lt 0.02) and (vgerr lt 0.02)
  set sane = 1
end
echo "info: output cm error $&vocm V, differential $&vodm V"

* gate leakage across the pseudo-resistors
let gpshift = 1000*(v(GPA) - v(VG))
let gnshift = 1000*(v(GNA) - v(VG))
set gpshift = $&gpshift
set gnshift = $&gnshift

* voltage injection
ac dec 20 0.1 100meg
let tv = -(v(GPX) - v(GNX))/(v(GPY) - v(GNY))
set pv = $curplot

* current injection
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 0.5
alter @iinj_n[acmag] = -0.5
ac dec 20 0.1 100meg
let ti = (i(vret_p) - i(vret_n))/(i(vfwd_p) - i(vfwd_n))
set pi = $curplot

* electrode source
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0
alter @vep[acmag] = 0.5
alter @ven[acmag] = -0.5
ac dec 20 0.1 100meg
let vo = v(OUTP) - v(OUTN)
set pe = $curplot

* series source at the second stage's input
* Both sources sit in the same closed loop, so the ratio of their outputs is
* the first stage's gain as the second stage's offset sees it from the
* electrodes. It counts the summing-node attenuation and the coupling from
* X1 back to GP, and it is read at 1 kHz, where the summing nodes are
* capacitive as they are at the chopping frequency.
alter @vep[acmag] = 0
alter @ven[acmag] = 0
alter @vs2_p[acmag] = 0.5
alter @vs2_n[acmag] = -0.5
ac dec 20 0.1 100meg
let a1 = {$pe}.vo/(v(OUTP) - v(OUTN))

let t  = ({$pv}.tv*{$pi}.ti - 1)/({$pv}.tv + {$pi}.ti + 2)

* unity crossing, interpolated on log frequency
let tdb  = db(t)
let tph  = 180/pi*cph(t)
let a1db = db(a1)
let fr   = real(frequency)
let kc   = -1
let k10  = -1
let k1k  = -1
let k    = 0
let nf   = length(fr) - 1
while k lt nf
  if (tdb[k] ge 0) and (tdb[k+1] lt 0) and (kc lt 0)
    let kc = k
  end
  if (fr[k] le 10) and (fr[k+1] gt 10)
    let k10 = k
  end
  if (fr[k] le 1000) and (fr[k+1] gt 1000)
    let k1k = k
  end
  let k = k + 1
end
set tok = 0
if kc ge 0
  let x = tdb[kc]/(tdb[kc] - tdb[kc+1])
  let fct = exp(ln(fr[kc]) + x*(ln(fr[kc+1]) - ln(fr[kc])))
  let pmt = 180 + tph[kc] + x*(tph[kc+1] - tph[kc])

  * The phase is unwrapped from 0.1 Hz, where it may start a turn away, so
  * the margin is taken within -180 to 180 deg. At ss_bcs it read 449 deg.
  let pmt = pmt - 360*floor((pmt + 180)/360)
  set tok = 1
  set fct = $&fct
  set pmt = $&pmt
end

* figures at 10 Hz and 1 kHz, interpolated on log frequency
set fok = 0
if (k10 ge 0) and (k1k ge 0)
  let x10  = ln(10/fr[k10])/ln(fr[k10+1]/fr[k10])
  let x1k  = ln(1000/fr[k1k])/ln(fr[k1k+1]/fr[k1k])
  let t10  = tdb[k10] + x10*(tdb[k10+1] - tdb[k10])
  let t1k  = tdb[k1k] + x1k*(tdb[k1k+1] - tdb[k1k])
  let g1   = a1db[k1k] + x1k*(a1db[k1k+1] - a1db[k1k])
  set fok = 1
  set t10 = $&t10
  set t1k = $&t1k
  set g1  = $&g1
end

if ($sane eq 1) and ($tok eq 1)
  echo "pm_deg = $pmt"
  echo "fc_hz = $fct"
end
if ($sane eq 1) and ($fok eq 1)
  echo "stage1_gain_db = $g1"
  echo "gp_shift_mv = $gpshift"
  echo "gn_shift_mv = $gnshift"
  echo "t10_db = $t10"
  echo "t1k_db = $t1k"
end
.endc

.end
