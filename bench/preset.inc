* ==============================================================================
* preset.inc  operating state of a running amplifier
* ==============================================================================
* Cin, Cfb and Cdsl pass no DC and the servo settles over seconds, so the
* charges of normal operation are preset. The servo outputs cancel eoff
* (SOP - SON = -kservo eoff). Cin/Cdsl alone gives 10.2; the chopped Cdsl
* load also droops the servo outputs after each edge, so a testbench may
* search kservo for zero output offset, where the servo itself settles.
* Levels are the typical operating point.
.param vg_level  = 0.447
.param x_level   = 0.51
.param vx_level  = 0.39
.param cmc_level = {vdd-0.43}
.param kservo    = 10.2

.ic v(OUTP)={vcm} v(OUTN)={vcm}
.ic v(xdut.gp)={vg_level} v(xdut.gn)={vg_level}
.ic v(xdut.xota.x1p)={x_level} v(xdut.xota.x1n)={x_level}
.ic v(xdut.xota.x2p)={x_level} v(xdut.xota.x2n)={x_level}
.ic v(xdut.xota.cmc)={cmc_level}
.ic v(xdut.sop)={vcm-kservo*eoff/2} v(xdut.son)={vcm+kservo*eoff/2}
.ic v(xdut.xservo.xp)={vx_level} v(xdut.xservo.xn)={vx_level}
