* ==============================================================================
* chop_in.sp  input chopper with hold short
* ==============================================================================

.subckt chop_in VDD VSS IP IN OP ON PS PSB PX PXB HOLD HOLDB VCM

* straight path
* 3u/6u at L 0.3u: Ron 3.3 kohm at 0.54 V at ss_cold, under the 5 kohm noise budget
xns_p IP PS  OP VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xps_p IP PSB OP VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xns_n IN PS  ON VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xps_n IN PSB ON VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* crossed path
xnx_p IP PX  ON VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xpx_p IP PXB ON VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnx_n IN PX  OP VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xpx_n IN PXB OP VDD sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* hold short of the Cin plates
* Ron is not critical here, so the gate is kept small to limit its load on OP and ON
xnh OP HOLD  ON VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph OP HOLDB ON VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* plates to VCM during hold
* Without them the shorted plates float at the summing-node level, and the
* release of hold steps GP and GN together by about 90 mV.
xnv_p OP HOLD  VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpv_p OP HOLDB VCM VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnv_n ON HOLD  VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpv_n ON HOLDB VCM VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends chop_in
