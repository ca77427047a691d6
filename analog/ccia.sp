* ==============================================================================
* ccia.sp  chopper-stabilized capacitively coupled amplifier, top level
* ==============================================================================

.subckt ccia VDD VSS INP INN VCM CLK SERVO_ON RST_N OUTP OUTN

* bias and clocks
xbias     VDD VSS NB PB VG bias
xclock    VDD VSS CLK RST_N SERVO_ON CH CHB PS PSB PX PXB HOLD HOLDB
+         P1 P1B P2 P2B RST RSTB SRV SRVB SPS SPSB SPX SPXB clockgen

* input network
xchop_in  VDD VSS INP INN CIP CIN PS PSB PX PXB HOLD HOLDB VCM chop_in
xcaps     CIP CIN FBP FBN DSP DSN GP GN VSS cap_array
xpseudo   VDD VSS GP GN VG OUTP OUTN RST RSTB pseudo_res

* amplifier and feedback chopper
xota      VDD VSS NB PB GP GN OUTP OUTN VCM CH CHB P1 P1B P2 P2B ota
xchop_fb  VDD VSS OUTN OUTP FBP FBN CH CHB chopper

* dc servo
xservo    VDD VSS NB PB OUTP OUTN VCM SRV SRVB SOP SON servo
xchop_srv VDD VSS SOP SON DSP DSN SPS SPSB SPX SPXB SRVB SRV VCM chop_srv

.ends ccia
