cap_array bench: Cin/Cfb and summing-node capacitance
* ==============================================================================
* cap_ratio.sp  Cin/Cfb of both sides and the array's own load on GP and GN
* ==============================================================================
* Every port sits at a DC level through a source, so each source current in
* the AC runs reads one capacitance at 1 MHz.

.param vcm = {vdd/2}
.param vgl = 0.45

* ------------------------------------------------------------------------------
* One run a driven plate; every other node is held at AC ground
* ------------------------------------------------------------------------------

vcip CIP 0 dc {vcm} ac {drive_cip}
vcin CIN 0 dc {vcm} ac {drive_cin}
vfbp FBP 0 dc {vcm} ac {drive_fbp}
vfbn FBN 0 dc {vcm} ac {drive_fbn}
vdsp DSP 0 dc {vcm}
vdsn DSN 0 dc {vcm}
vgp  GP  0 dc {vgl} ac {drive_gp}
vgn  GN  0 dc {vgl} ac {drive_gn}
xdut CIP CIN FBP FBN DSP DSN GP GN 0 cap_array

.param drive_cip = 0
.param drive_cin = 0
.param drive_fbp = 0
.param drive_fbn = 0
.param drive_gp  = 0
.param drive_gn  = 0

.control
set num_threads=1
let w = 2*pi*1e6

alterparam drive_cip = 1
reset
ac lin 1 1e6 1e6
let value = abs(imag(i(vgp)))/w
set cinp = "$&value"

alterparam drive_cip = 0
alterparam drive_fbp = 1
reset
ac lin 1 1e6 1e6
let value = abs(imag(i(vgp)))/w
set cfbp = "$&value"

alterparam drive_fbp = 0
alterparam drive_cin = 1
reset
ac lin 1 1e6 1e6
let value = abs(imag(i(vgn)))/w
set cinn = "$&value"

alterparam drive_cin = 0
alterparam drive_fbn = 1
reset
ac lin 1 1e6 1e6
let value = abs(imag(i(vgn)))/w
set cfbn = "$&value"

alterparam drive_fbn = 0
alterparam drive_gp = 1
reset
ac lin 1 1e6 1e6
let value = abs(imag(i(vgp)))/w
set ctotal = "$&value"
let value = abs(imag(i(vdsp)))/w
set cdslp = "$&value"
let value = $ctotal - $cinp - $cfbp - $cdslp
set cload = "$&value"

alterparam drive_gp = 0
alterparam drive_gn = 1
reset
ac lin 1 1e6 1e6
let value = abs(imag(i(vgn)))/w
set ctotal_n = "$&value"
let value = abs(imag(i(vdsn)))/w
set cdsln = "$&value"
let value = $ctotal_n - $cinn - $cfbn - $cdsln
set cload_n = "$&value"

let ratio_p = 20*log10($cinp/$cfbp)
let ratio_n = 20*log10($cinn/$cfbn)
let cin_pf = $cinp*1e12
let cfb_ff = $cfbp*1e15
let cin_n_pf = $cinn*1e12
let cfb_n_ff = $cfbn*1e15
let cdsl_pf = $cdslp*1e12
let cp_array_ff = $cload*1e15
let cp_array_n_ff = $cload_n*1e15
let cp_diff_ff = cp_array_ff - cp_array_n_ff
let cin_match_pct = ($cinp - $cinn)/($cinp + $cinn)*200
echo "ratio_db = $&ratio_p"
echo "ratio_db = $&ratio_n"
echo "cin_pf = $&cin_pf"
echo "cfb_ff = $&cfb_ff"
echo "cin_n_pf = $&cin_n_pf"
echo "cfb_n_ff = $&cfb_n_ff"
echo "cdsl_pf = $&cdsl_pf"
echo "cp_array_ff = $&cp_array_ff"
echo "cp_array_ff = $&cp_array_n_ff"
echo "cp_diff_ff = $&cp_diff_ff"
echo "cin_match_pct = $&cin_match_pct"
.endc
.end
