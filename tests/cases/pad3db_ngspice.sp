* matched 3 dB resistive T pad
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 1 portnum 2 z0 50
r1 a m 8.55
r2 m b 8.55
r3 m 0 141.9
.csparam Rbase=50
.control
sp lin 5 50e9 70e9
wrs2p pad3db_ngspice.s2p
.endc
.end
