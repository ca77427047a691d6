* ==============================================================================
* cmfb.sp  switched-capacitor CMFB of the output stage
* ==============================================================================

.subckt cmfb VDD VSS NB PB OUTP OUTN VCM CMC P1 P1B P2 P2B

* ------------------------------------------------------------------------------
* Sense and reference capacitors
* ------------------------------------------------------------------------------

* Cs 0.49 pF a side against about 1 pF of load gates on CMC
xcs_p CMC  OUTP cap_cmim w=18u l=18u
xcs_n CMC  OUTN cap_cmim w=18u l=18u

* Cr 0.1 pF a side, refreshed to VCM - PB in P1 and shared with Cs in P2
xcr_p RCP  ROP  cap_cmim w=8u l=8u
xcr_n RCN  RON  cap_cmim w=8u l=8u

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* P1, reference charge
* 0.5u/1u at L 0.3u, as in the choppers: Ron under 50 kohm at ss_cold, which
* settles 0.1 pF in well under a phase
xs1op_n ROP P1  VCM  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1op_p ROP P1B VCM  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1cp_n RCP P1  PB   VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1cp_p RCP P1B PB   VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1on_n RON P1  VCM  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1on_p RON P1B VCM  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1cn_n RCN P1  PB   VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1cn_p RCN P1B PB   VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* P2, charge sharing with Cs
xs2op_n ROP P2  OUTP VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2op_p ROP P2B OUTP VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2cp_n RCP P2  CMC  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2cp_p RCP P2B CMC  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2on_n RON P2  OUTN VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2on_p RON P2B OUTN VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2cn_n RCN P2  CMC  VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2cn_p RCN P2B CMC  VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* DC keeper
* ------------------------------------------------------------------------------

* The capacitors hold the VCM - PB level shift only as charge, so CMC has no
* DC value of its own. A weak transconductor compares each output with VCM and
* integrates on CMC, which defines the operating point and takes out the
* charge lost to leakage. Its zero, gk/(2 Cs) near 1e6 1/s, sits well below the
* loop crossover of about 4e6 1/s. One pair per output keeps the sensed level at VCM for
* any differential swing.

* tails, about 30 nA each at tt from NB through a 0.15u/10u device; the ratio
* to the NB unit is not critical here
xkt_p KSP NB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkt_n KSN NB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* pairs, gm/ID above 25 at L 2u (tt, under 0.02 uA/um)
xkp_o KD  OUTP KSP VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkp_r CMC VCM  KSP VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkn_o KD  OUTN KSN VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkn_r CMC VCM  KSN VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load, output on CMC
xkl_d KD  KD VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkl_o CMC KD VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw_cmc CMC VSS cparasitic c=5f
xw_rop ROP VSS cparasitic c=2f
xw_ron RON VSS cparasitic c=2f
xw_rcp RCP VSS cparasitic c=2f
xw_rcn RCN VSS cparasitic c=2f
xw_kd  KD  VSS cparasitic c=2f

.ends cmfb
