* pa60 s-parameters, high and low range
.include ../circuit/match_in.sp
.include ../circuit/ce_bias.sp
.include ../circuit/pa_core.sp
.include ../circuit/match_out.sp
.include ../circuit/feedback.sp
.include ../circuit/pa60.sp
.param vdd=3.0 vlogic=1.2

* supply through the package feed
vsup sup 0 {vdd}
lsup sup sup_l 0.5n
rsup sup_l vcc 0.1
iref sup iref 100u
vrange range 0 {vlogic}

* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc 0 iref range pa60
.csparam Rbase=50

.control
set num_threads=1
sp lin 1191 1e9 120e9
wrs2p high.s2p
alter vrange dc = 0
sp lin 1191 1e9 120e9
wrs2p low.s2p
.endc
.end
