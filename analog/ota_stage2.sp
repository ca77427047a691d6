* ==============================================================================
* ota_stage2.sp  Miller-compensated common-source output stage
* ==============================================================================

.subckt ota_stage2 VDD VSS NB PB X2P X2N OUTP OUTN CMC

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* Six strings a side, 250 nA a string, matched to the replica in ota_stage1,
* so that X1 sits at the string's gate level. The short top device saturates
* down to about 0.35 V at ff, 1.08 V, 70 C, below the output swing, and the
* two long devices under it run in triode.
* top: gm/ID 28 at L 0.18u (tt, 0.21 uA/um, beyond the 25 row)
* bottom: two 0.4u/10u in series, 48 um2 a side for the 1/f noise
xdpa    OUTN  X2P   mpa  VSS  sg13_lv_nmos w=1.2u  l=0.18u ng=1 m=6 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xdpb    mpa   X2P   mpb  VSS  sg13_lv_nmos w=0.4u  l=10u   ng=1 m=6 as=0.14p ad=0.14p ps=1.48u pd=1.48u
xdpc    mpb   X2P   VSS  VSS  sg13_lv_nmos w=0.4u  l=10u   ng=1 m=6 as=0.14p ad=0.14p ps=1.48u pd=1.48u

xdna    OUTP  X2N   mna  VSS  sg13_lv_nmos w=1.2u  l=0.18u ng=1 m=6 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xdnb    mna   X2N   mnb  VSS  sg13_lv_nmos w=0.4u  l=10u   ng=1 m=6 as=0.14p ad=0.14p ps=1.48u pd=1.48u
xdnc    mnb   X2N   VSS  VSS  sg13_lv_nmos w=0.4u  l=10u   ng=1 m=6 as=0.14p ad=0.14p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* six PB units a side, 1.5 uA with CMC at the PB level
* gm/ID 16 at L 4u (tt, 0.125 uA/um), 250 nA a unit
xlp     OUTN  CMC   VDD  VDD  sg13_lv_pmos w=2u l=4u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xln     OUTP  CMC   VDD  VDD  sg13_lv_pmos w=2u l=4u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------

* Cc 8.0 pF a side, gm1/Cc = 5.6e6 1/s with gm1 = 45 uS. The loop's beta is
* about 1/148 with the pair's gate capacitance, and gm1/Cc spans 0.66 to 1.6
* of typical over the corners, so Cc is set between fc = 4.1 kHz at ss_cold
* and the ripple bound of 1.0e7 1/s at ff_hot.
* Rz 100 kohm, about 1.3/gm2, moves the zero into the left half-plane
xrz_p X2P ZP VSS rhigh w=0.5u l=37u
xrz_n X2N ZN VSS rhigh w=0.5u l=37u
xcc_p0 ZP OUTN cap_cmim w=36.4u l=36.4u
xcc_p1 ZP OUTN cap_cmim w=36.4u l=36.4u
xcc_p2 ZP OUTN cap_cmim w=36.4u l=36.4u
xcc_p3 ZP OUTN cap_cmim w=36.4u l=36.4u
xcc_n0 ZN OUTP cap_cmim w=36.4u l=36.4u
xcc_n1 ZN OUTP cap_cmim w=36.4u l=36.4u
xcc_n2 ZN OUTP cap_cmim w=36.4u l=36.4u
xcc_n3 ZN OUTP cap_cmim w=36.4u l=36.4u

* wire loads
xw_x2p X2P VSS cparasitic c=5f
xw_x2n X2N VSS cparasitic c=5f
xw_zp  ZP  VSS cparasitic c=5f
xw_zn  ZN  VSS cparasitic c=5f
xw_cmc CMC VSS cparasitic c=5f

.ends ota_stage2
