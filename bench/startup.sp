startup: bias reference current after a supply ramp
* ==============================================================================
* startup.sp  bias start-up from a supply ramp
* ==============================================================================

.param ramp = 1e-3

* supply ramp
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vss VSS 0 0

xbias VDD VSS NB PB VG bias

* next-stage unit mirror, read at VDD
xmir DM NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmeas VDD DM 0

* estimated mirror gate loads of the amplifier
xln NB  VSS cap_cmim w=36u l=36u
xlp VDD PB  cap_cmim w=52u l=52u
xlg VG  VSS cap_cmim w=20u l=20u

* transient to ramp + 400 us
.tran 0.1u {ramp + 400u} 0 1u
.csparam ramp = {ramp}

.control
set num_threads=1
save vmeas#branch v(VDD)
run

let iref = vmeas#branch
let n = length(iref)
let final = iref[n - 1]

* last sample outside 5 % of the final value, after the supply passes 90 %
let t90 = 0.9 * ramp
let outside = (abs(iref - final) gt 0.05 * abs(final)) * (time ge t90)
let index = vector(n)
let last = vecmax(outside * index)
let settle = 0
if last > 0
  let settle = time[last + 1] - t90
end

if final > 1e-9
  let iref_na = final * 1e9
  let settle_us = settle * 1e6
  echo "iref_na = $&iref_na"
  echo "settle_us = $&settle_us"
end
.endc

.end
