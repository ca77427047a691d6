* ==============================================================================
* chopper.sp  cross-coupled transmission-gate chopper
* ==============================================================================

.subckt chopper VDD VSS IP IN OP ON CK CKB

* straight path, CK high
* 0.5u/1u at L 0.3u: Ron 29 kohm worst over 0.3 to 0.9 V at ss_cold, under 50 kohm
xns_p IP CK  OP VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps_p IP CKB OP VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns_n IN CK  ON VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps_n IN CKB ON VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* crossed path, CK low
xnx_p IP CKB ON VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx_p IP CK  ON VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnx_n IN CKB OP VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx_n IN CK  OP VDD sg13_lv_pmos w=1u   l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw_op OP VSS cparasitic c=3f
xw_on ON VSS cparasitic c=3f

.ends chopper
