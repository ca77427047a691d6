* ==============================================================================
* pseudo_res.sp  summing-node pseudo-resistors and reset switches
* ==============================================================================

.subckt pseudo_res VDD VSS GP GN VG OUTP OUTN RST RSTB

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------

* A diode-connected copy of the pseudo-resistor devices, K = 36 units, carries
* IR out of VG, so each device conducts about IR/(K UT) near zero Vds. The
* resistance then follows UT over the bias current and is lowest at ff_hot,
* where the gate leakage is highest.
xrep  VPR  VPR  VG   VG   sg13_lv_pmos w=18u l=10u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u

* IR sink, gated at VG like the VG string, about 23 nA at tt
xir0  VPR  VG   IR1  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xir1  IR1  VG   IR2  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xir2  IR2  VG   IR3  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xir3  IR3  VG   IR4  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xir4  IR4  VG   IR5  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xir5  IR5  VG   IR6  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xir6  IR6  VG   IR7  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xir7  IR7  VG   VSS  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Pseudo-resistors
* ------------------------------------------------------------------------------

* eight PMOS of 0.5u/10u in series a side, wells at VG, 0.25 Gohm at tt
* gm/ID 28 at L 10u (tt, about 1.3 nA/um), so Vt mismatch gives 3 % of R a device
xp0   GP   VPR  p1   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1   p1   VPR  p2   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2   p2   VPR  p3   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3   p3   VPR  p4   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4   p4   VPR  p5   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp5   p5   VPR  p6   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp6   p6   VPR  p7   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp7   p7   VPR  VG   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xn0   GN   VPR  n1   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1   n1   VPR  n2   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2   n2   VPR  n3   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3   n3   VPR  n4   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn4   n4   VPR  n5   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn5   n5   VPR  n6   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn6   n6   VPR  n7   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn7   n7   VPR  VG   VG   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* summing-node reset
* NMOS alone, minimum size: an off PMOS with its gate at VDD leaks about
* 1.4 pA into the node through its gate overlap, against 7 fA for this device.
xrst_p GP RST VG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrst_n GN RST VG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output short during reset
* 1u/2u at L 0.3u: 12 kohm at VCM at ss_cold, far below the output stage impedance
xso_n OUTP RST  OUTN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso_p OUTP RSTB OUTN VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xw_gp GP VSS cparasitic c=3f
xw_gn GN VSS cparasitic c=3f
xw_vpr VPR VSS cparasitic c=3f

.ends pseudo_res
