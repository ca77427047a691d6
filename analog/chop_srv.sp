* ==============================================================================
* chop_srv.sp  servo chopper on the input chopper's phases
* ==============================================================================

* The cell runs on SPS/SPSB/SPX/SPXB, which clockgen gates from CH and CHB
* with chop_in's gates at a quarter of their width, so both choppers switch
* on the same edges through the same gate delay. Its path into Cdsl (10
* units) is given ten times the resistance of the Cin path (102 units):
* switches of a tenth of chop_in's width, and 51 kohm in place of the 5 kohm
* electrode. HOLD is SRVB, high while the servo is held off.
.subckt chop_srv VDD VSS IP IN OP ON PS PSB PX PXB HOLD HOLDB VCM

* series resistors, 32 squares of rhigh, ahead of the switches so that a
* moment of overlap between PS and PX shorts SOP to SON through 100 kohm
xr_p  IP  rp  VSS rhigh w=0.5u l=16u
xr_n  IN  rn  VSS rhigh w=0.5u l=16u

* straight path
xns_p rp  PS  OP  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps_p rp  PSB OP  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xns_n rn  PS  ON  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps_n rn  PSB ON  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* crossed path
xnx_p rp  PX  ON  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpx_p rp  PXB ON  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xnx_n rn  PX  OP  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpx_n rn  PXB OP  VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* plates to VCM while the servo is held off
* With the four switches open, the Cdsl bottom plates then carry no buffer
* offset to the summing nodes. Ron is not critical, so the gates are as small
* as the switches.
xnv_p OP  HOLD  VCM VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpv_p OP  HOLDB VCM VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xnv_n ON  HOLD  VCM VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpv_n ON  HOLDB VCM VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* wire loads
xw_rp rp  VSS cparasitic c=2f
xw_rn rn  VSS cparasitic c=2f
xw_op OP  VSS cparasitic c=3f
xw_on ON  VSS cparasitic c=3f

.ends chop_srv
