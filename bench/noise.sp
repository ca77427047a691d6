* noise testbench of the amplifier
* ==============================================================================
* noise.sp  input-referred noise estimate, choppers in one phase
* ==============================================================================
* The amplifier is built here from its cells, wired as in ccia.sp, with the
* clock-derived controls held static: choppers straight, CMFB in P1, reset
* released and the servo running. A static CLK leaves the clockgen
* flip-flops bistable, and the operating point settles them in reset.

.include analog/ota.sp

.param vcm = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies, references, static controls
* ------------------------------------------------------------------------------
vdd   VDD 0 {vdd}
vcm   VCM 0 {vcm}
vhi   HI  0 {vdd}
vlo   LO  0 0

* ------------------------------------------------------------------------------
* Electrodes
* ------------------------------------------------------------------------------
vep  EP 0 dc {vcm} ac 1
rep  EP INP 5k
ren  VCM INN 5k

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
xbias     VDD 0 NB PB VG bias
xchop_in  VDD 0 INP INN CIP CIN HI LO LO HI LO HI VCM chop_in
xcaps     CIP CIN FBP FBN DSP DSN GP GN 0 cap_array
xpseudo   VDD 0 GP GN VG OUTP OUTN LO HI pseudo_res
xchop_fb  VDD 0 OUTN OUTP FBP FBN HI LO chopper

* OTA from its cells, with a probe in series with stage 2's input
xpair     VDD 0 GP GN SP SN X1P X1N DNP DNN               ota_pair
xstage1   VDD 0 NB PB GP GN SP SN DNP DNN X1P X1N X1P X1N ota_stage1
xchop_dm  VDD 0 X1P X1N X2C X2N HI LO                     chopper
rx2       X2C X2P 1
xstage2   VDD 0 NB PB X2P X2N OUTP OUTN CMC               ota_stage2
xcmfb     VDD 0 NB PB OUTP OUTN VCM CMC HI LO LO HI       cmfb
xservo    VDD 0 NB PB OUTP OUTN VCM HI LO SOP SON servo
xchop_srv VDD 0 SOP SON DSP DSN HI LO LO HI LO HI VCM chop_srv

coutp OUTP 0 2p
coutn OUTN 0 2p

* ------------------------------------------------------------------------------
* DC paths for the operating point
* ------------------------------------------------------------------------------
* The summing nodes meet over 2000 S of MIM series resistance against the
* pseudo-resistors' 0.2 pS, so .op is singular there, and Cfb and Cdsl pass
* no DC, so the OTA and the servo would have no DC loop. 1 Gohm to VG and
* 100 Gohm across each Cfb and Cdsl give them one. They are noiseless and
* their corners lie below 20 Hz, far under the chopping frequency.
rdc_p  GP  VG 1g   noisy=0
rdc_n  GN  VG 1g   noisy=0
rfb_p  FBP GP 100g noisy=0
rfb_n  FBN GN 100g noisy=0
rdsl_p DSP GP 100g noisy=0
rdsl_n DSN GN 100g noisy=0

* The transient operating point below starts from these typical levels, as
* loop's Newton does. Started from zero, it stopped with "timestep too
* small" at ss_cold as the pseudo-resistors' gate drive came up.
.nodeset v(NB)=0.27 v(PB)={vdd-0.43} v(VG)=0.47 v(GP)=0.47 v(GN)=0.47
.nodeset v(SP)=0.79 v(SN)=0.21 v(DNP)=0.34 v(DNN)=0.34 v(X1P)=0.52 v(X1N)=0.52
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(CMC)={vdd-0.43}
.nodeset v(xpseudo.vpr)=0.2 v(xstage1.vcn)=0.58
.nodeset v(xstage1.rma)=0.16 v(xstage1.rmb)=0.06

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* The operating point comes from a 40 ms transient, because Newton fails on
* the static amplifier even without the servo. After ngspice's default 10 us
* fallback the servo's pA sinks still carry about 20 nA, whose noise swamps
* the rest, and after 20 ms the servo had not yet walked the output back
* inside the 20 mV guard at tt. A 10 us step stopped with "timestep too
* small" within the first millisecond at ss_hot, so the step is 5 us.
*
* ngspice repeats the transient before every analysis, so every figure comes
* from one noise run that writes each device's density at every point. The
* electrodes are noisy in it and are taken out by name for the amplifier's
* own figure. rx2, 1 ohm in series with stage 2's input, is a probe: its
* density traces the transfer from stage 2's input to the output, because
* stage 2's baseband noise sees the loop at the chopping frequency and not
* the static loop, whose summing-node corner bends it below about 130 Hz.

.control
set filetype=ascii
optran 0 0 0 5u 40m 0
op
let common = (v(outp) + v(outn))/2 - v(vcm)
let difference = v(outp) - v(outn)
if abs(common) < 0.02 and abs(difference) < 0.02
  noise v(outp,outn) vep dec 20 1 300k 1
  setplot noise1
  write noise.raw
else
  echo "info: operating point out of range, common $&common V, difference $&difference V"
end
.endc

.end
