* pa60 idle supply and bias, high and low range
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

* terminated ports, no drive
rsource rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref range pa60

* ambient temperature as a voltage
bambient ambient 0 v=temper

.control
set num_threads=1
* every node, so the post finds each device's thermal node whatever the extraction names it
save all @r.xdut.xout.rfeed1[i] @r.xdut.xout.rfeed2[i] @r.xdut.xout.rfeed3[i] @r.xdut.rret[i]
set filetype=ascii

* high range
tran 0.1n 30n
write high.raw
let psup = -i(vsup)*v(sup)
let icoil = -(@r.xdut.xout.rfeed1[i] + @r.xdut.xout.rfeed2[i] + @r.xdut.xout.rfeed3[i])
meas tran pdc_high avg psup from=20n to=30n
meas tran icore_high avg icoil from=20n to=30n
meas tran iret_high avg @r.xdut.rret[i] from=20n to=30n
meas tran vb2_v avg v(xdut.xcore.vb2) from=20n to=30n
meas tran vcbe_v avg v(xdut.xcore.mid) from=20n to=30n
meas tran ambient avg v(ambient) from=20n to=30n
let pdc_high_mw = pdc_high*1e3
let icore_high_ma = icore_high*1e3
let return_share = iret_high/icore_high
print pdc_high_mw
print icore_high_ma
print return_share
set pdc_high_w = "$&pdc_high"

* low range
alter vrange dc = 0
tran 0.1n 30n
let psup = -i(vsup)*v(sup)
let icoil = -(@r.xdut.xout.rfeed1[i] + @r.xdut.xout.rfeed2[i] + @r.xdut.xout.rfeed3[i])
meas tran pdc_low avg psup from=20n to=30n
meas tran icore_low avg icoil from=20n to=30n
let pdc_low_mw = pdc_low*1e3
let icore_low_ma = icore_low*1e3
let pdc_ratio = pdc_low/$pdc_high_w
print pdc_low_mw
print icore_low_ma
print pdc_ratio
.endc
.end
