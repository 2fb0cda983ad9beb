* 50 Ohm through driven by a stepped 60 GHz EMF
.param f0=60e9
venv env 0 pwl(0 0.1 60p 0.1 60.001p 0.2 120p 0.2)
bemf emf 0 v = v(env) * sin(2 * pi * f0 * time)
rs emf out 50
rl out 0 50
vcc vcc 0 dc 3.0
rcc vcc 0 150
vb vb2 0 dc 1.5
.control
tran 0.5p 120p 0 0.5p
let icc = -i(vcc)
set wr_singlescale
set wr_vecnames
wrdata through_ngspice.txt emf out icc vb2
.endc
.end
