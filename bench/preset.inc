* ==============================================================================
* preset.inc  operating state of a running amplifier
* ==============================================================================
* Cin, Cfb and Cdsl pass no DC and the servo settles over seconds, so the
* charges of normal operation are preset. The servo outputs cancel eoff
* through Cdsl, SOP - SON = -(Cin/Cdsl) eoff at every corner, around the
* buffers' level of VDD/3, and the integrator outputs iop and ion sit with
* them. The integrating nodes carry the integrator OTA's input offset for
* that output (its gain is about 36). GP and GN sit at VG, which the
* operating point of loop puts at 0.473 V at tt, 0.468 V at ss_cold,
* 0.524 V at ss_hot and 0.540 V at ff_hot. Without this preset the
* operating point at ss_cold fell back to a transient that lost every
* other preset, and at the 0.473 V level the summing nodes crept towards
* VG through the window at ff_hot, where the pseudo-resistors are lowest,
* so the level follows the supply there. Each crossing sets vg_level to its
* own VG. Other levels are the typical operating point.
.param vg_level  = {vdd > 1.26 ? 0.540 : 0.474}
.param x_level   = 0.515
.param vx_level  = 0.39
.param cmc_level = {vdd-0.435}
.param kservo    = 10.2

.ic v(OUTP)={vcm} v(OUTN)={vcm}
.ic v(xdut.gp)={vg_level} v(xdut.gn)={vg_level}
.ic v(xdut.xota.x1p)={x_level} v(xdut.xota.x1n)={x_level}
.ic v(xdut.xota.x2p)={x_level} v(xdut.xota.x2n)={x_level}
.ic v(xdut.xota.cmc)={cmc_level}
.ic v(xdut.sop)={vdd/3-kservo*eoff/2} v(xdut.son)={vdd/3+kservo*eoff/2}
.ic v(xdut.xservo.iop)={vdd/3-kservo*eoff/2} v(xdut.xservo.ion)={vdd/3+kservo*eoff/2}
.ic v(xdut.xservo.xp)={vx_level+0.14*eoff} v(xdut.xservo.xn)={vx_level-0.14*eoff}

* buffer nodes, without which the op fails at ss_cold
.ic v(xdut.xservo.bya)=0.33 v(xdut.xservo.byb)=0.33
.ic v(xdut.xservo.bda)=0.32 v(xdut.xservo.bdb)=0.32
.ic v(xdut.xservo.bza)={vdd-0.46} v(xdut.xservo.bzb)={vdd-0.46}
.ic v(xdut.xservo.bsa)={vdd/3-kservo*eoff/2+0.42} v(xdut.xservo.bsb)={vdd/3+kservo*eoff/2+0.42}
