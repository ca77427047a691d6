* ==============================================================================
* ota.sp  fully differential two-stage chopped OTA
* ==============================================================================

.subckt ota VDD VSS NB PB GP GN OUTP OUTN VCM CH CHB P1 P1B P2 P2B

xpair    VDD VSS GP GN SP SN X1P X1N DNP DNN               ota_pair
xstage1  VDD VSS NB PB GP GN SP SN DNP DNN X1P X1N X1P X1N ota_stage1
xchop_dm VDD VSS X1P X1N X2P X2N CH CHB                    chopper
xstage2  VDD VSS NB PB X2P X2N OUTP OUTN CMC               ota_stage2
xcmfb    VDD VSS NB PB OUTP OUTN VCM CMC P1 P1B P2 P2B     cmfb

.ends ota
