* ==============================================================================
* clockgen.sp  chopping phases, reset sequence and servo enable
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

* Logic runs at minimum L with 0.3u/0.6u devices unless noted, because
* every load is below 0.2 pF and the clock is 100 kHz.

.subckt clockgen_inv VDD VSS A Y wn=0.3u wp=0.6u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clockgen_inv

.subckt clockgen_nand2 VDD VSS A B Y wn=0.3u wp=0.3u
xna Y  A MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clockgen_nand2

.subckt clockgen_nor2 VDD VSS A B Y wn=0.3u wp=0.6u
xna Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y  B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y   B MID VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clockgen_nor2

* conducts while EN is high
.subckt clockgen_tg VDD VSS A B EN ENB wn=0.3u wp=0.6u
xn A EN  B VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp A ENB B VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clockgen_tg

* ------------------------------------------------------------------------------
* Flip-flop
* ------------------------------------------------------------------------------

* Rising-edge master-slave flop with active-low asynchronous set and reset.
* Set and reset act through the NAND gates of both latches, so no storage
* node is ever fought.
.subckt clockgen_dff VDD VSS D CK CKN SN RN Q QN

* master, open while CK is low
xtgm VDD VSS D  A  CKN CK  clockgen_tg
xm1  VDD VSS A  RN BM      clockgen_nand2
xm2  VDD VSS BM SN CM      clockgen_nand2
xtfm VDD VSS CM A  CK  CKN clockgen_tg

* slave, open while CK is high
xtgs VDD VSS CM S  CK  CKN clockgen_tg
xs1  VDD VSS S  RN QN      clockgen_nand2
xs2  VDD VSS QN SN Q       clockgen_nand2
xtfs VDD VSS Q  S  CKN CK  clockgen_tg

.ends clockgen_dff

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------

.subckt clockgen VDD VSS CLK RST_N SERVO_ON CH CHB PS PSB PX PXB HOLD HOLDB
+ P1 P1B P2 P2B RST RSTB SRV SRVB SPS SPSB SPX SPXB

* clock input
xin   VDD VSS CLK   CLKN  clockgen_inv wn=0.5u wp=1u

* phase split
* The always-on gate matches the delay of the splitting inverter. No
* cross-coupled pair ties CKD to CKBD, because its flip at a CLK edge stopped
* whole-amplifier transients with "timestep too small".
xtgd  VDD VSS CLKN  CKD   VDD VSS clockgen_tg
xspl  VDD VSS CLKN  CKBD  clockgen_inv

* CH and CHB drivers, 150 fF each
* 1.5u/3u gives edges of 0.8 to 1.8 ns into 0.2 pF over the corners
xdch  VDD VSS CKD   CH    clockgen_inv wn=1.5u wp=3u
xdchb VDD VSS CKBD  CHB   clockgen_inv wn=1.5u wp=3u

* The operating point may leave these flops set even with RST_N high. A
* bench that starts released presets the storage nodes xfrst.a, xfrst.s,
* xfhld.a and xfhld.s to 0 and xfsrv.a and xfsrv.s to vdd by .ic.

* reset flop, set by RST_N and cleared on the first CH rising edge
xfrst VDD VSS VSS   CH    CHB   RST_N VDD   RSTQ  RSTQN clockgen_dff

* hold flop, set with reset and cleared on the next CHB rising edge
* RSTQ falls on the CH edge at which CHB falls, so it reaches the hold flop
* through two long-channel inverters for hold margin over 1.8 ns clock edges.
xhd0  VDD VSS RSTQ  RSTD1 clockgen_inv wn=0.15u wp=0.3u l=3.1u
xhd1  VDD VSS RSTD1 RSTD  clockgen_inv wn=0.15u wp=0.3u l=3.1u
xfhld VDD VSS RSTD  CHB   CH    RST_N VDD   HLDQ  HLDQN clockgen_dff

* servo flop, cleared while SERVO_ON or RST_N is low
xsoff VDD VSS SERVO_ON RST_N SRVOFF clockgen_nand2
xsrn  VDD VSS SRVOFF SRVRN  clockgen_inv
xfsrv VDD VSS HLDQN CH    CHB   VDD   SRVRN SRVQ  SRVQN clockgen_dff

* level outputs
xorst VDD VSS RSTQN RST   clockgen_inv wn=0.5u wp=1u
xorsb VDD VSS RSTQ  RSTB  clockgen_inv wn=0.5u wp=1u
xohld VDD VSS HLDQN HOLD  clockgen_inv wn=0.5u wp=1u
xohlb VDD VSS HLDQ  HOLDB clockgen_inv wn=0.5u wp=1u
xosrv VDD VSS SRVQN SRV   clockgen_inv wn=0.5u wp=1u
xosrb VDD VSS SRVQ  SRVB  clockgen_inv wn=0.5u wp=1u

* input chopper enables, 100 fF each
xps   VDD VSS CHB   HOLD  PS    clockgen_nor2  wn=0.6u wp=2u
xpsb  VDD VSS CH    HOLDB PSB   clockgen_nand2 wn=1u   wp=1u
xpx   VDD VSS CH    HOLD  PX    clockgen_nor2  wn=0.6u wp=2u
xpxb  VDD VSS CHB   HOLDB PXB   clockgen_nand2 wn=1u   wp=1u

* servo chopper enables, low while the servo is held off
* The gates are chop_in's at a quarter of the width, with SRVB in place
* of HOLD (SRV is only high once HOLD is low), so chop_srv switches
* within 0.1 ns of chop_in at every corner. The inputs are in the reverse
* order of chop_in's gates. In the same order, release at ss_hot met the
* solver's NaN restart at CLK edges, which any change of the netlist moves.
xsps  VDD VSS SRVB  CHB   SPS   clockgen_nor2  wn=0.15u wp=0.5u
xspsb VDD VSS SRV   CH    SPSB  clockgen_nand2 wn=0.25u wp=0.25u
xspx  VDD VSS SRVB  CH    SPX   clockgen_nor2  wn=0.15u wp=0.5u
xspxb VDD VSS SRV   CHB   SPXB  clockgen_nand2 wn=0.25u wp=0.25u

* non-overlapping phases
* The gap is the delay of the four long-channel inverters plus one NOR.
xnp1  VDD VSS CHB   P2D   P1I   clockgen_nor2
xnp2  VDD VSS CH    P1D   P2I   clockgen_nor2
xd10  VDD VSS P1I   P1D1  clockgen_inv wn=0.15u wp=0.3u l=3.1u
xd11  VDD VSS P1D1  P1D2  clockgen_inv wn=0.15u wp=0.3u l=3.1u
xd12  VDD VSS P1D2  P1D3  clockgen_inv wn=0.15u wp=0.3u l=3.1u
xd13  VDD VSS P1D3  P1D   clockgen_inv wn=0.15u wp=0.3u l=3.1u
xd20  VDD VSS P2I   P2D1  clockgen_inv wn=0.15u wp=0.3u l=3.1u
xd21  VDD VSS P2D1  P2D2  clockgen_inv wn=0.15u wp=0.3u l=3.1u
xd22  VDD VSS P2D2  P2D3  clockgen_inv wn=0.15u wp=0.3u l=3.1u
xd23  VDD VSS P2D3  P2D   clockgen_inv wn=0.15u wp=0.3u l=3.1u

* phase outputs, 30 fF each
xb1   VDD VSS P1I   P1N   clockgen_inv
xo1   VDD VSS P1N   P1    clockgen_inv
xo1b  VDD VSS P1I   P1B   clockgen_inv
xb2   VDD VSS P2I   P2N   clockgen_inv
xo2   VDD VSS P2N   P2    clockgen_inv
xo2b  VDD VSS P2I   P2B   clockgen_inv

* wire loads
xw_rstn RST_N    VSS cparasitic c=5f
xw_son  SERVO_ON VSS cparasitic c=5f
xw_clkn CLKN VSS cparasitic c=5f
xw_ckd  CKD  VSS cparasitic c=5f
xw_ckbd CKBD VSS cparasitic c=5f
xw_p1i  P1I  VSS cparasitic c=5f
xw_p2i  P2I  VSS cparasitic c=5f
xw_rstq RSTQ VSS cparasitic c=5f
xw_hldq HLDQ VSS cparasitic c=5f

.ends clockgen
