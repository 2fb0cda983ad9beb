* pa60 power-up with no drive: the amplifier must settle without ringing
.include ../circuit/match_in.sp
.include ../circuit/ce_bias.sp
.include ../circuit/pa_core.sp
.include ../circuit/match_out.sp
.include ../circuit/feedback.sp
.include ../circuit/pa60.sp
.param vdd=3.0 vlogic=1.2

* supply switched on through the package feed, 1 ns edge
vsup sup 0 pwl(0 0 0.2n 0 1.2n {vdd})
lsup sup sup_l 0.5n
rsup sup_l vcc 0.1
iref sup iref 100u
vrange range 0 {vlogic}

* terminated ports, no drive
rsource rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref range pa60

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.coll1) v(xdut.coll2) v(xdut.coll3)

* the 2 ps step limit resolves a ringing mode up to about 125 GHz.
* The supply edge excites the odd mode of the outer sections only through the extracted core's own
* asymmetry (about 0.03 mV in the first nanoseconds), so the odd row shows decay, not a margin.
tran 0.5p 16n 0 2p
let out = v(rfout)
let odd = v(xdut.coll1) - v(xdut.coll3)
let centre = v(xdut.coll2) - (v(xdut.coll1) + v(xdut.coll3))/2
wrdata powerup.txt out odd centre
.endc
.end
