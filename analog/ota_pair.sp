* ==============================================================================
* ota_pair.sp  complementary input pairs of the first stage
* ==============================================================================

.subckt ota_pair VDD VSS GP GN SP SN X1P X1N DNP DNN

* PMOS pair, wells at the common source
* gm/ID 26 at L 2u (tt, beyond the 25 row at 0.02 uA/um), 1 uA, 100 um2
xmp_p X1N GP SP SP sg13_lv_pmos w=50u l=2u ng=5 as=17p ad=17p ps=100.7u pd=100.7u
xmp_n X1P GN SP SP sg13_lv_pmos w=50u l=2u ng=5 as=17p ad=17p ps=100.7u pd=100.7u

* NMOS pair, drains to the cascodes in ota_stage1
* gm/ID 19 at L 10u (tt, 0.1 uA/um), 1 uA, 100 um2
xmn_p DNN GP SN VSS sg13_lv_nmos w=10u l=10u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmn_n DNP GN SN VSS sg13_lv_nmos w=10u l=10u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u

.ends ota_pair
