pa60 core alone: CB emitter voltage at idle

.include ../circuit/pa_core.sp
.param vdd=3.0

* supply through the package feed
vsup sup 0 {vdd}
lsup sup sup_l 0.5n
rsup sup_l vcc 0.1

* one-cell mirror, 1 mA, sets about 30 mA in the CE row
iref sup ref 1m
xref ref ref 0 0 npn13G2 Nx=1
rbase ref base 100

* collector load
rload vcc coll 50
xdut base base coll coll coll vcc 0 pa_core

.control
set num_threads=1
save v(xdut.mid) v(xdut.vb2) i(vsup)

* the cells' thermal time constant is about 5 ns, so the mean is taken after 30 ns
tran 0.1n 40n
meas tran vcbe_v avg v(xdut.mid) from=30n to=40n
meas tran vb2_v avg v(xdut.vb2) from=30n to=40n
meas tran isup avg i(vsup) from=30n to=40n
let supply_ma = -1e3*isup
print supply_ma
.endc
.end
