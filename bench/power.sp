* pa60 60 GHz power sweep from a 50 ohm source
.include ../circuit/pa60.sp
.param vdd=3.0 vlogic=1.2
.param range_level={vlogic} f0=60e9 tidle=1n tstep=1n pfirst=-25 pstart=-12 pstep=1 nstep=18 pdwell=-200
.param tsweep={(nstep+1)*tstep}

* supply through the package feed
vsup sup 0 {vdd}
lsup sup sup_l 0.5n
rsup sup_l sup_m 0.1
vicc sup_m vcc 0
iref sup iref 100u
vrange range 0 {range_level}

* emf behind 50 ohm, stepped in available power (dBm): a = sqrt(8 r0 p)
bemf emf 0 v = (time < tidle ? 0 : 0.6324555*exp(0.1151293*(time < tidle + tsweep ? (time < tidle + tstep ? pfirst : pstart + pstep*floor((time - tidle)/tstep - 1)) : pdwell)))*sin(6.283185307*f0*time)
rsource emf rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref range pa60

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the centre collector section swings most, so it stands for the CB collector-base peak
* (3.81 V against 3.56 and 3.48 V on the outer sections in a dwell at fast_hot, 85 C and 3.15 V)
save v(emf) v(rfout) i(vicc) v(xdut.xcore.vb2) v(xdut.coll2)
tran 0.4p 20n 0 0.4p
let emf = v(emf)
let out = v(rfout)
let icc = i(vicc)
let vb2 = v(xdut.xcore.vb2)
let coll = v(xdut.coll2)
wrdata power.txt emf out icc vb2 coll
.endc
.end
