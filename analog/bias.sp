* ==============================================================================
* bias.sp  beta-multiplier reference, start-up and VG level
* ==============================================================================

.subckt bias VDD VSS NB PB VG

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* NB and PB unit diodes, 250 nA each at tt
* gm/ID 18 at L 4u (tt, between the 2u and 5u rows), 0.25 uA/um
* gm/ID 15 at L 4u (tt, between the 2u and 5u rows), 0.125 uA/um
xn1  NB  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2  PB  PB  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror and the degenerated K = 8 device
* gm/ID 28 at L 4u (tt, between the 2u and 5u rows), 31 nA/um
xp1  NB  PB  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2  PB  NB  RS  VSS sg13_lv_nmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Rb, 87 mV at 250 nA (tt)
xrb0 RS  RB1 VSS rhigh w=0.5u l=54u
xrb1 RB1 VSS VSS rhigh w=0.5u l=54u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The PMOS chain holds SU high while NB is low, and xsu then pulls PB down
* and NB up. Once running, xpd sinks about ten times the chain current and
* holds SU near VSS. The chain is gated by NB and draws 23 nA at tt.
xsc0  VDD  NB  SC1  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc1  SC1  NB  SC2  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc2  SC2  NB  SC3  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc3  SC3  NB  SC4  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc4  SC4  NB  SC5  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc5  SC5  NB  SC6  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc6  SC6  NB  SC7  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc7  SC7  NB  SC8  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc8  SC8  NB  SC9  VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc9  SC9  NB  SC10 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc10 SC10 NB  SC11 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsc11 SC11 NB  SU   VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpd   SU   NB  VSS  VSS sg13_lv_nmos w=1u    l=4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsu   PB   SU  NB   VSS sg13_lv_nmos w=1u    l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* VG level
* ------------------------------------------------------------------------------

* VG follows the X1 level, which is the gate level of a stage-2 driver string
* at 250 nA, because the first-stage window between the pair sources is
* narrowest at ff_hot. A string of two long devices sits 36 to 48 mV below
* that level at every corner, which keeps X1 between the NMOS cascodes and the
* PMOS pair.
* gm/ID 9 at L 10u (tt, 0.7 uA/um), 250 nA
xp3  VG  PB  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xga  VG  VG  VGM VSS sg13_lv_nmos w=0.35u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgb  VGM VG  VSS VSS sg13_lv_nmos w=0.35u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* Cg takes the charge of the reset release and recovers with a 2 us time
* constant.
xcg  VG  VSS cap_cmim w=36u l=36u
xcn  NB  VSS cap_cmim w=18u l=18u
xcp  VDD PB  cap_cmim w=18u l=18u

* wire loads
xw_nb NB VSS cparasitic c=5f
xw_pb PB VSS cparasitic c=5f
xw_vg VG VSS cparasitic c=5f
xw_vgm VGM VSS cparasitic c=2f
xw_rs RS VSS cparasitic c=5f
xw_su SU VSS cparasitic c=5f

.ends bias
