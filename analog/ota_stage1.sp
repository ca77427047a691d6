* ==============================================================================
* ota_stage1.sp  first-stage tails, replica level and CT CMFB
* ==============================================================================

.subckt ota_stage1 VDD VSS NB PB GP GN SP SN DNP DNN X1P X1N S1P S1N

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------

* top tail, fixed part: 4 PB units, 1 uA
* gm/ID 16 at L 4u (tt, 0.125 uA/um, between the L 2u and 5u rows), 250 nA a unit
xtp     SP    PB    VDD  VDD  sg13_lv_pmos w=2u l=4u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top tail, CMFB part: 8 units on CTL, 1 uA at balance
* Half of the tail is controlled so that the Vds error of the fixed half moves
* X1 by a few millivolts only.
xtc     SP    CTL   VDD  VDD  sg13_lv_pmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom tail: 8 NB units, 2 uA
* gm/ID 17 at L 4u (tt, 0.25 uA/um), 250 nA a unit
xtn     SN    NB    VSS  VSS  sg13_lv_nmos w=1u l=4u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* NMOS cascodes
* ------------------------------------------------------------------------------

* The NMOS pair alone has gm/gds near 50 at any length, which held the stage
* to about 36 dB. The cascodes lift its branch well above the PMOS pair's ro.
* gm/ID 26 at L 2u (tt, 0.1 uA/um), 1 uA
xcp     X1P   VCN   DNP  VSS  sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xcn     X1N   VCN   DNN  VSS  sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* VCN sits one replica Vgs above SN, which leaves the pair 0.10 to 0.17 V of
* Vds over the corners. The replica's 125 nA returns through the bottom tail,
* which keeps the stage inside its 2.5 uA. A 62 nA replica left the loop
* bench without an operating point at ff_hot.
* replica gm/ID 11 at L 10u (tt, 0.42 uA/um), 125 nA from half a PB unit
xvp     VCN   PB    VDD  VDD  sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvr     VCN   VCN   SN   VSS  sg13_lv_nmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Neutralization
* ------------------------------------------------------------------------------

* X1 carries the stage-2 offset as a square wave at the chopping frequency,
* and the PMOS pair's Cgd puts it back on GP and GN, where it is demodulated
* as input offset. A cap from each gate to the other side's output cancels
* it. At 5.5u it is somewhat above Cgd and also takes out part of the pairs'
* output-conductance term, which leaves ff_hot the worst corner.
xcnp    GP    X1P   cap_cmim w=5.5u l=5.5u
xcnn    GN    X1N   cap_cmim w=5.5u l=5.5u

* ------------------------------------------------------------------------------
* Replica of one stage-2 driver string
* ------------------------------------------------------------------------------

* One PB unit into one string gives the stage-2 gate level for 250 nA a string,
* which is 1.5 uA for the six strings of each side.
xrp     VREF  PB    VDD  VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra     VREF  VREF  RMA  VSS  sg13_lv_nmos w=1.2u  l=0.18u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xrb     RMA   VREF  RMB  VSS  sg13_lv_nmos w=0.4u  l=10u   ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
xrc     RMB   VREF  VSS  VSS  sg13_lv_nmos w=0.4u  l=10u   ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* CMFB of X1P/X1N
* ------------------------------------------------------------------------------

* One tail for both pairs is enough because X1P-X1N stays within millivolts
* while the stage-2 Miller loop is closed.
xct     CS    NB    VSS  VSS  sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense devices, 62.5 nA each
* gm/ID 23 at L 2u (tt, 0.06 uA/um)
xsp     DA    S1P   CS   VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn     DA    S1N   CS   VSS  sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr     CTL   VREF  CS   VSS  sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loads, PB-unit geometry so that CTL mirrors 1:8 into the tail
xla     DA    DA    VDD  VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb     CTL   CTL   VDD  VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xw_vref VREF VSS cparasitic c=5f
xw_ctl  CTL  VSS cparasitic c=5f
xw_cs   CS   VSS cparasitic c=5f
xw_da   DA   VSS cparasitic c=5f
xw_vcn  VCN  VSS cparasitic c=5f

.ends ota_stage1
