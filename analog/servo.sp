* ==============================================================================
* servo.sp  divided-Gm DC servo, OTA-C integrator and buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

* The sink gates of both common-mode loops are pins (vcmg, vxg) beside their
* sense outputs (vcmc, vxc), so that servo_open can break the loops.
.subckt servo_integrator VDD VSS NB PB OUTP OUTN SRV SRVB xp xn vx iop ion
+ vcmc vcmg vxc vxg

* tails, 31.25 nA each
* Two series devices: a single NMOS of the stack's 1u/32u drew 1.9 times the
* stack's current at tt and 2.5 at ss_cold (lower threshold of a long
* channel), and 32u is past the model's 10u. These two carry 0.96 to 1.07
* times the stack's current over the four corners.
* gm/ID 20 at L 10u (tt), 73 nA/um
xtgp_0 sgp  NB tgp VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.15p ad=0.15p ps=1.54u pd=1.54u
xtgp_1 tgp  NB VSS VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.15p ad=0.15p ps=1.54u pd=1.54u
xtgn_0 sgn  NB tgn VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.15p ad=0.15p ps=1.54u pd=1.54u
xtgn_1 tgn  NB VSS VSS sg13_lv_nmos w=0.43u l=10u ng=1 as=0.15p ad=0.15p ps=1.54u pd=1.54u

* pair, 3.1 nA/um against 0.135 uA/um at gm/ID 25 at L 2u (tt): deep weak
* inversion, so the 13.3 Mohm degeneration sets Gm
xgm_p  dp   OUTP sgp VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xgm_n  dn   OUTN sgn VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* degeneration, 31.25 nA x 13.3 Mohm keeps the pair linear over +-0.3 V
xrdeg  sgp  sgn VSS rhigh w=0.5u l=4100u

* first division, 8:1 PMOS mirror
* 2 nA/um in the diode, below the gm/ID 25 row at L 5u (tt, 15 nA/um)
xmdp   dp   dp  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmop   lp0  dp  VDD VDD sg13_lv_pmos w=2u l=4u ng=1     as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn   dn   dn  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon   ln0  dn  VDD VDD sg13_lv_pmos w=2u l=4u ng=1     as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second division, 2048 in three sections (16, 16, 8) with gates at vx
* Every termination is a saturated drain (VSS, or X at the gate level), so
* the split is exact in the channel-charge sense and the X end is a
* current-source output. Every device is 4u long, because the threshold of
* these devices moves with length. In conductance units of a 2u/4u device,
* a 1:16 section puts 15 x 15/16 to VSS and a series device that, with the
* next section's input, conducts 15/16. The first series device (1) feeds
* 15 and the second (1.0725) feeds 7.5. The 1:8 section puts 7 x 15/16 to
* VSS and one 15/16 to X, because every um2 of gate and drain on X adds to
* its leakage.
* 0.14 nA/um at 3.9 nA in, far below the gm/ID 25 row at L 5u (tt, 15 nA/um)
xlap   lp0  vx  VSS VDD sg13_lv_pmos w=1.875u l=4u ng=1 m=15 as=0.64p ad=0.64p ps=4.43u pd=4.43u
xlsap  lp0  vx  lp1 VDD sg13_lv_pmos w=2u     l=4u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlbp   lp1  vx  VSS VDD sg13_lv_pmos w=1.875u l=4u ng=1 m=15 as=0.64p ad=0.64p ps=4.43u pd=4.43u
xlsbp  lp1  vx  lp2 VDD sg13_lv_pmos w=2.145u l=4u ng=1      as=0.73p ad=0.73p ps=4.97u pd=4.97u
xlcp   lp2  vx  VSS VDD sg13_lv_pmos w=1.875u l=4u ng=1 m=7  as=0.64p ad=0.64p ps=4.43u pd=4.43u
xlxp   lp2  vx  xp  VDD sg13_lv_pmos w=1.875u l=4u ng=1      as=0.64p ad=0.64p ps=4.43u pd=4.43u
xlan   ln0  vx  VSS VDD sg13_lv_pmos w=1.875u l=4u ng=1 m=15 as=0.64p ad=0.64p ps=4.43u pd=4.43u
xlsan  ln0  vx  ln1 VDD sg13_lv_pmos w=2u     l=4u ng=1      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlbn   ln1  vx  VSS VDD sg13_lv_pmos w=1.875u l=4u ng=1 m=15 as=0.64p ad=0.64p ps=4.43u pd=4.43u
xlsbn  ln1  vx  ln2 VDD sg13_lv_pmos w=2.145u l=4u ng=1      as=0.73p ad=0.73p ps=4.97u pd=4.97u
xlcn   ln2  vx  VSS VDD sg13_lv_pmos w=1.875u l=4u ng=1 m=7  as=0.64p ad=0.64p ps=4.43u pd=4.43u
xlxn   ln2  vx  xn  VDD sg13_lv_pmos w=1.875u l=4u ng=1      as=0.64p ad=0.64p ps=4.43u pd=4.43u

* ---- integrating-node level ----

* vx, about 0.4 V, holds the integrating nodes, the ladder gates and the reset;
* vxm, about 0.18 V, is the source of the pA sinks, so their gates can go below it
* string, 31.25 nA: two 1.15u/10u PMOS match the 8 x 2u/4u stack within 3 %
* gm/ID 17 at L 10u (tt), 27 nA/um
xtvx_0 tvx  PB  VDD VDD sg13_lv_pmos w=1.15u l=10u ng=1 as=0.39p ad=0.39p ps=2.98u pd=2.98u
xtvx_1 vx   PB  tvx VDD sg13_lv_pmos w=1.15u l=10u ng=1 as=0.39p ad=0.39p ps=2.98u pd=2.98u
* 31 nA/um, below the gm/ID 25 row at L 5u (tt, 56 nA/um)
xdvx_0 vx   vx  vxm VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdvx_1 vxm  vxm VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- integrating-node common mode ----

* sense amplifier, 31.25 nA tail as the vx string
* gm/ID 17 at L 10u (tt), 27 nA/um
xtxc_0 txc  PB  VDD VDD sg13_lv_pmos w=1.15u l=10u ng=1 as=0.39p ad=0.39p ps=2.98u pd=2.98u
xtxc_1 sxc  PB  txc VDD sg13_lv_pmos w=1.15u l=10u ng=1 as=0.39p ad=0.39p ps=2.98u pd=2.98u
* 7.8 nA/um, below the gm/ID 25 row at L 2u (tt, 37 nA/um)
xsx_p  dxa  xp  sxc sxc sg13_lv_pmos w=1u l=2u ng=1     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsx_n  dxa  xn  sxc sxc sg13_lv_pmos w=1u l=2u ng=1     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr    vxc  vx  sxc sxc sg13_lv_pmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 16 nA/um, below the gm/ID 25 row at L 5u (tt, 56 nA/um)
xsmd   dxa  dxa VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsmo   vxc  dxa VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pA sinks on the integrating nodes
* In place of 4 x 1u/4u. The single device carries 1.5 to 1.65 times the
* stack's current at a given gate, which the loop takes up in vxc.
* far below the gm/ID 25 row at L 10u (tt, 28 nA/um)
xkp    xp   vxg vxm VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkn    xn   vxg vxm VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- integrator OTA ----

* tail, 62.5 nA: one 1.15u/10u PMOS matches the 4 x 2u/4u stack within 4 %
* gm/ID 14 at L 10u (tt), 54 nA/um
xtot   st   PB  VDD VDD sg13_lv_pmos w=1.15u l=10u ng=1 as=0.39p ad=0.39p ps=2.98u pd=2.98u

* input pair, 6.2 nA/um against 37 nA/um at gm/ID 25 at L 2u (tt); 10 um2
* each keeps the gate tunnelling current into X near 1 pA
xin_p  d1   xp  st  st  sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xin_n  d2   xn  st  st  sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* input-side mirrors
* 16 nA/um, below the gm/ID 25 row at L 5u (tt, 56 nA/um)
xnd1   d1   d1  VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd2   d2   d2  VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode at vx holds the mirror drains near the diode level; without it
* DIBL at 0.7 V raised the copied current by half
xcasd1 pd1  vx  cd1 VSS sg13_lv_nmos w=1u l=4u ng=1     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnmd1  cd1  d1  VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppd1  pd1  pd1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcasd2 pd2  vx  cd2 VSS sg13_lv_nmos w=1u l=4u ng=1     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnmd2  cd2  d2  VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppd2  pd2  pd2 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* outputs: source 4 x I1, sink 1 x I2 plus a CMFB share of 3 x I2 nominal
xsrciop iop pd1  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnkiop iop d2   VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmkiop iop vcmg VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrcion ion pd2  VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnkion ion d1   VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmkion ion vcmg VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output level, VDD/3 from 3 x 6 Mohm: the buffers' PMOS inputs keep their
* tail current up to about 0.65 V at ss_cold, and iop and ion swing +-0.26 V
xrv_0  VDD  vr1  VSS rhigh w=0.5u l=2250u
xrv_1  vr1  vref VSS rhigh w=0.5u l=2250u
xrv_2  vref VSS  VSS rhigh w=0.5u l=2250u

* output common-mode sense, 2 x 20 Mohm with feed-forward caps
xrcp   iop  cms VSS rhigh w=0.5u l=6170u
xrcn   ion  cms VSS rhigh w=0.5u l=6170u
xccp   cms  iop cap_cmim w=14u l=14u
xccn   cms  ion cap_cmim w=14u l=14u

* output CMFB amplifier, 62.5 nA tail as the OTA's
* gm/ID 14 at L 10u (tt), 54 nA/um
xtcm   scm  PB   VDD VDD sg13_lv_pmos w=1.15u l=10u ng=1 as=0.39p ad=0.39p ps=2.98u pd=2.98u
* 16 nA/um, below the gm/ID 25 row at L 2u (tt, 37 nA/um)
xcm_s  VSS  cms  scm scm sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm_r  vcmc vref scm scm sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmd   vcmc vcmc VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating capacitors, 5 x 8 pF per side, top plate on the OTA input
* 72.9 um units stay inside MIM.g's 5625 um2 and give the 39.9 pF of the
* four 81.5 um units they replace
xcintp_0 xp iop cap_cmim w=72.9u l=72.9u
xcintp_1 xp iop cap_cmim w=72.9u l=72.9u
xcintp_2 xp iop cap_cmim w=72.9u l=72.9u
xcintp_3 xp iop cap_cmim w=72.9u l=72.9u
xcintp_4 xp iop cap_cmim w=72.9u l=72.9u
xcintn_0 xn ion cap_cmim w=72.9u l=72.9u
xcintn_1 xn ion cap_cmim w=72.9u l=72.9u
xcintn_2 xn ion cap_cmim w=72.9u l=72.9u
xcintn_3 xn ion cap_cmim w=72.9u l=72.9u
xcintn_4 xn ion cap_cmim w=72.9u l=72.9u

* ---- reset ----

* X to vx: the X common-mode loop keeps X within mV of vx, so the off
* switch has almost nothing across it. NMOS alone, to keep PMOS gate
* overlap current off the integrating node.
xrx_p  xp   SRVB vx  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrx_n  xn   SRVB vx  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* integrator output short, CMFB then holds both outputs at vref
xro_n  iop  SRVB ion VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xro_p  iop  SRV  ion VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xw_xp  xp   VSS cparasitic c=2f
xw_xn  xn   VSS cparasitic c=2f
xw_vx  vx   VSS cparasitic c=5f
xw_iop iop  VSS cparasitic c=5f
xw_ion ion  VSS cparasitic c=5f
xw_dp  dp   VSS cparasitic c=5f
xw_dn  dn   VSS cparasitic c=5f
xw_st  st   VSS cparasitic c=5f
xw_pd1 pd1  VSS cparasitic c=5f
xw_pd2 pd2  VSS cparasitic c=5f

.ends servo_integrator

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* Unity gain, class AB, one a side. A chopping edge moves 0.42 pC through
* chop_srv at eoff 50 mV, and the buffer takes it, so no step reaches Cint.
* The pull-up gate follows the pull-down gate through a cap and rests at
* PB through two opposed diode-connected PMOS. The inner nodes are pins,
* because the testbenches preset them by name.
.subckt servo_buffer VDD VSS NB PB IN OUT by bd bz bs

* tail, one PB unit: 250 nA
xbt    bs   PB   VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pair, 12.5 nA/um against 37 nA/um at gm/ID 25, L 2u (tt); its input is
* a driven node, so the area goes to 1/f noise
xbi    by   IN   bs  VDD sg13_lv_pmos w=10u l=2u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
xbf    bd   OUT  bs  VDD sg13_lv_pmos w=10u l=2u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u

* pair load mirror
xbm    bd   bd   VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbo    by   bd   VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output pair, four mirror widths for the edge charge
xbn    OUT  by   VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp    OUT  bz   VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Pull-up rest. The diode sets the pull-up current at DC and brings the
* gate back within a few us, so the edges do not pump the rest level.
* Opposed diodes to PB took milliseconds and crept through the tone.
* diode near gm/ID 12 at L 10u, sink of two near gm/ID 20 at L 10u (tt),
* about 10 nA; 0.14 uS against 0.33 pF holds the edge kick for about 2 us
xbu    bz   bz   VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbs    bz   NB   bk  VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbr    bk   NB   VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-up coupling and loop compensation
xbb    bz   by   cap_cmim w=14u l=14u
xbk    OUT  by   cap_cmim w=6u l=6u

* wire load
xw_out OUT  VSS cparasitic c=5f

.ends servo_buffer

* ------------------------------------------------------------------------------
* Servo
* ------------------------------------------------------------------------------

.subckt servo VDD VSS NB PB OUTP OUTN VCM SRV SRVB SOP SON
xintegrator VDD VSS NB PB OUTP OUTN SRV SRVB xp xn vx iop ion vcmc vcmc vxc vxc servo_integrator
xbuffera    VDD VSS NB PB iop SOP bya bda bza bsa servo_buffer
xbufferb    VDD VSS NB PB ion SON byb bdb bzb bsb servo_buffer
.ends servo

* ------------------------------------------------------------------------------
* Servo with its common-mode loops opened
* ------------------------------------------------------------------------------

* The sink gates (vcmg, vxg) are apart from the sense outputs (vcmc, vxc),
* for the common-mode loop testbench.
.subckt servo_open VDD VSS NB PB OUTP OUTN VCM SRV SRVB SOP SON vcmc vcmg vxc vxg
xintegrator VDD VSS NB PB OUTP OUTN SRV SRVB xp xn vx iop ion vcmc vcmg vxc vxg servo_integrator
xbuffera    VDD VSS NB PB iop SOP bya bda bza bsa servo_buffer
xbufferb    VDD VSS NB PB ion SON byb bdb bzb bsb servo_buffer
.ends servo_open
