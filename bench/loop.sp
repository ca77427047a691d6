* loop gain of the OTA in its feedback network
* ==============================================================================
* loop.sp  differential loop gain, choppers in one phase
* ==============================================================================
* The loop is broken at the OTA inputs by Middlebrook's double injection: a
* series voltage source and a shunt current source, each driven differentially
* in its own AC run, give T = (Tv Ti - 1)/(Tv + Ti + 2) with both sides loaded.

.include analog/ota.sp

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

* chop_in straight, CMFB in P1, servo plates at VCM
xbias    VDD 0 NB PB VG bias
xchop_in VDD 0 INP INN CIP CIN HI LO LO HI LO HI chop_in
xcaps    CIP CIN FBP FBN VCM VCM GPA GNA 0 cap_array
xpseudo  VDD 0 GPA GNA VG OUTP OUTN LO HI pseudo_res
xota     VDD 0 NB PB GPO GNO OUTP OUTN VCM HI LO HI LO LO HI ota
xchop_fb VDD 0 OUTN OUTP FBP FBN HI LO chopper

* DC paths for .op only, each corner far below the loop crossover
* The summing nodes carry over 2000 S of MIM series resistance against the
* 0.2 pS of the pseudo-resistors, which leaves .op numerically singular there,
* so 1 Gohm to VG defines them (input corner near 15 Hz). Cfb passes no DC
* either, and the open-loop OTA would then park its outputs wherever the
* solver tolerance puts them, so 100 Gohm across each Cfb closes the
* differential loop at DC with the same gain of 100 (corner near 20 Hz).
rdc_p GPA VG  1g
rdc_n GNA VG  1g
rfb_p FBP GPA 100g
rfb_n FBN GNA 100g

cl_p  OUTP 0 2p
cl_n  OUTN 0 2p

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
save v(OUTP) v(OUTN) v(VCM) v(GPX) v(GNX) v(GPY) v(GNY) i(vret_p) i(vret_n) i(vfwd_p) i(vfwd_n)

op
let vocm  = (v(OUTP) + v(OUTN))/2 - v(VCM)
let vodm  = v(OUTP) - v(OUTN)
set sane = 0
if (abs(vocm) lt 0.02) and (abs(vodm) lt 0.02)
  set sane = 1
end
echo "info: output cm error $&vocm V, differential $&vodm V"

* voltage injection
ac dec 20 0.1 100meg
let tv = -(v(GPX) - v(GNX))/(v(GPY) - v(GNY))

* current injection
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 0.5
alter @iinj_n[acmag] = -0.5
ac dec 20 0.1 100meg
let ti = (i(vret_p) - i(vret_n))/(i(vfwd_p) - i(vfwd_n))

let t  = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* unity crossing, interpolated on log frequency
let tdb  = db(t)
let tph  = 180/pi*cph(t)
let fr   = real(frequency)
let kc   = -1
let k    = 0
let nf   = length(fr) - 1
while k lt nf
  if (tdb[k] ge 0) and (tdb[k+1] lt 0)
    let kc = k
    break
  end
  let k = k + 1
end
set tok = 0
if kc ge 0
  let x = tdb[kc]/(tdb[kc] - tdb[kc+1])
  let fct = exp(ln(fr[kc]) + x*(ln(fr[kc+1]) - ln(fr[kc])))
  let pmt = 180 + tph[kc] + x*(tph[kc+1] - tph[kc])
  set tok = 1
  set fct = $&fct
  set pmt = $&pmt
end

if ($sane eq 1) and ($tok eq 1)
  echo "pm_deg = $pmt"
  echo "fc_hz = $fct"
end
.endc

.end
