* matched 6 dB resistive T pad
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 1 portnum 2 z0 50
r1 a m 16.6139
r2 m b 16.6139
r3 m 0 66.9310
.csparam Rbase=50
.control
sp lin 18 1e9 120e9
wrs2p pad6db_ngspice.s2p
.endc
.end
