switch bench: Ron of chop_in and chopper, pseudo-resistance
* ==============================================================================
* switches.sp  switch on-resistance and pseudo-resistance
* ==============================================================================

.param vcm = {vdd/2}
.param vgl = 0.45

vdd VDD 0 {vdd}
vhi HI  0 {vdd}
vlo LO  0 0

* chop_in, straight path on, 1 mV across
vcin  CINA 0 {vcm}
vmin  CINA IPI 0
vcout OPI  0 {vcm-1m}
vcmr  VCMR 0 {vcm}
xcin  VDD 0 IPI INI OPI ONI HI LO LO HI LO HI VCMR chop_in
vini  INI 0 {vcm}
voni  ONI 0 {vcm}

* chopper, straight path on, 1 mV across, at each level it passes
vch0  CHA0 0 0.3
vmch0 CHA0 IPC0 0
vcho0 OPC0 0 0.299
vcn0  INC0 0 0.3
xch0  VDD 0 IPC0 INC0 OPC0 INC0 HI LO chopper
vch1  CHA1 0 0.4
vmch1 CHA1 IPC1 0
vcho1 OPC1 0 0.399
vcn1  INC1 0 0.4
xch1  VDD 0 IPC1 INC1 OPC1 INC1 HI LO chopper
vch2  CHA2 0 0.5
vmch2 CHA2 IPC2 0
vcho2 OPC2 0 0.499
vcn2  INC2 0 0.5
xch2  VDD 0 IPC2 INC2 OPC2 INC2 HI LO chopper
vch3  CHA3 0 0.6
vmch3 CHA3 IPC3 0
vcho3 OPC3 0 0.599
vcn3  INC3 0 0.6
xch3  VDD 0 IPC3 INC3 OPC3 INC3 HI LO chopper
vch4  CHA4 0 0.7
vmch4 CHA4 IPC4 0
vcho4 OPC4 0 0.699
vcn4  INC4 0 0.7
xch4  VDD 0 IPC4 INC4 OPC4 INC4 HI LO chopper
vch5  CHA5 0 0.8
vmch5 CHA5 IPC5 0
vcho5 OPC5 0 0.799
vcn5  INC5 0 0.8
xch5  VDD 0 IPC5 INC5 OPC5 INC5 HI LO chopper
vch6  CHA6 0 0.9
vmch6 CHA6 IPC6 0
vcho6 OPC6 0 0.899
vcn6  INC6 0 0.9
xch6  VDD 0 IPC6 INC6 OPC6 INC6 HI LO chopper

* pseudo-resistor, +-5 mV across, reset off; the two copies separate the
* resistance from the leakage of the reset switch
vgs   GPA 0 {vgl+5m}
vmgp  GPA GPX 0
vvg   VGL 0 {vgl}
xpr   VDD 0 GPX GNX VGL OUTPX OUTNX LO HI pseudo_res
vgn   GNX 0 {vgl}
vgs2  GPB 0 {vgl-5m}
vmgp2 GPB GPY 0
xpr2  VDD 0 GPY GNY VGL OUTPX OUTNX LO HI pseudo_res
vgn2  GNY 0 {vgl}
vop   OUTPX 0 {vcm}
von   OUTNX 0 {vcm}

.control
set num_threads=1
op
let rin = 1m/i(vmin)/1e3
let rpr = 10m/(i(vmgp)-i(vmgp2))/1e9
let leak = -(i(vmgp)+i(vmgp2))/2*1e15
let rch = vector(7)
let rch[0] = 1m/i(vmch0)
let rch[1] = 1m/i(vmch1)
let rch[2] = 1m/i(vmch2)
let rch[3] = 1m/i(vmch3)
let rch[4] = 1m/i(vmch4)
let rch[5] = 1m/i(vmch5)
let rch[6] = 1m/i(vmch6)
let rworst = vecmax(rch)/1e3
echo "ron_chop_in_kohm = $&rin"
echo "ron_chopper_kohm = $&rworst"
echo "rpseudo_gohm = $&rpr"
echo "gp_leak_fa = $&leak"
.endc
.end
