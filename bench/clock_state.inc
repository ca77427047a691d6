* ==============================================================================
* clock_state.inc  released, running state of the clockgen flip-flops
* ==============================================================================
* The flip-flops are bistable, so the operating point alone may leave them
* in reset. Benches that start released include these presets.
.ic v(xdut.xclock.xfrst.a)=0     v(xdut.xclock.xfrst.s)=0
.ic v(xdut.xclock.xfhld.a)=0     v(xdut.xclock.xfhld.s)=0
.ic v(xdut.xclock.xfsrv.a)={vdd} v(xdut.xclock.xfsrv.s)={vdd}
