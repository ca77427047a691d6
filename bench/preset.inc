* ==============================================================================
* preset.inc  operating state of a running amplifier
* ==============================================================================
* Cin, Cfb and Cdsl pass no DC and the servo settles over seconds, so the
* charges of normal operation are preset. The servo outputs cancel eoff
* (SOP - SON = -kservo eoff). Cin/Cdsl alone gives 10.2, but the servo
* outputs droop after each chopping edge while they recharge Cdsl. A tone
* run at tt with kservo = 10 left 0.58 V of output offset at eoff = 50 mV,
* which puts the settled state near 11.3. Levels are the typical operating
* point.
.param vg_level  = 0.447
.param x_level   = 0.51
.param vx_level  = 0.39
.param cmc_level = {vdd-0.43}
.param kservo    = 11.3

.ic v(OUTP)={vcm} v(OUTN)={vcm}
.ic v(xdut.gp)={vg_level} v(xdut.gn)={vg_level}
.ic v(xdut.xota.x1p)={x_level} v(xdut.xota.x1n)={x_level}
.ic v(xdut.xota.x2p)={x_level} v(xdut.xota.x2n)={x_level}
.ic v(xdut.xota.cmc)={cmc_level}
.ic v(xdut.sop)={vcm-kservo*eoff/2} v(xdut.son)={vcm+kservo*eoff/2}
.ic v(xdut.xservo.xp)={vx_level} v(xdut.xservo.xn)={vx_level}
