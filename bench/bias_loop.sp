* pa60 ce bias reference loop gain, high and low range
.include ../circuit/match_in.sp
.include ../circuit/ce_bias.sp
.include ../circuit/pa_core.sp
.include ../circuit/match_out.sp
.include ../circuit/feedback.sp
.include ../circuit/pa60.sp
.param vdd=3.0 vlogic=1.2

* pa60 with the bias loop brought out
* the body must stay equal to pa60's, apart from the two loop ports
.subckt pa60_loop rfin rfout vcc gnd iref range drive gate
xin rfin base_lower base_upper feed gnd core_gnd match_in
xbias feed vcc gnd iref range drive gate ce_bias
xcore base_lower base_upper coll1 coll2 coll3 vcc core_gnd pa_core
xout coll1 coll2 coll3 rfout vcc gnd core_gnd match_out
xfb rfout base_lower base_upper gnd feedback
lret core_gnd ret {0.6p*wire_scale}
rret ret gnd 2m
.ends pa60_loop

* supply through the package feed
vsup sup 0 {vdd}
lsup sup sup_l 0.5n
rsup sup_l vcc 0.1
iref sup iref 100u
vrange range 0 {vlogic}

* 50 ohm ports
rsource rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref range drive gate pa60_loop

* tian probe
* the series source closes the loop at dc, so the operating point is pa60's own
vprobe gate drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* reference cells held at their operating-point temperature
* ngspice 45 gives the vbic self-heating the wrong sign in .ac (a collector step in a transient heats
* the cell, the same step in .ac cools it), which reverses the loop below the 30 mhz thermal corner.
* 1 f on the thermal node keeps the loop's own cells isothermal in .ac and leaves the dc alone.
* holding every hbt of the core and of ce_bias as well moved the typical margins by less than 0.001 deg
cfreeze_ref1 xdut.xbias.xqref1.t 0 1
cfreeze_ref2 xdut.xbias.xqref2.t 0 1
cfreeze_low1 xdut.xbias.xqlow1.t 0 1
cfreeze_low2 xdut.xbias.xqlow2.t 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(gate) i(vprobe) v(xdut.xbias.xqref1.t) v(xdut.xbias.xqref2.t) v(xdut.xbias.xqlow1.t) v(xdut.xbias.xqlow2.t)

* a held node must belong to a self-heated cell, because a renamed device leaves the capacitor on a spare node
op
if v(xdut.xbias.xqref1.t) < 1
  echo "error: xdut.xbias.xqref1.t shows no self-heating, the probe files are not written"
  quit
end
if v(xdut.xbias.xqref2.t) < 1
  echo "error: xdut.xbias.xqref2.t shows no self-heating, the probe files are not written"
  quit
end

* high range, voltage then current injection
ac dec 50 1k 100g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g
let v_drive = ac1.v(drive)
let v_gate = ac1.v(gate)
let i_series = i(vprobe)
wrdata high.txt v_drive v_gate i_series

* low range
alter vrange dc = 0
op
if v(xdut.xbias.xqlow1.t) < 1
  echo "error: xdut.xbias.xqlow1.t shows no self-heating, the probe file of the low range is not written"
  quit
end
if v(xdut.xbias.xqlow2.t) < 1
  echo "error: xdut.xbias.xqlow2.t shows no self-heating, the probe file of the low range is not written"
  quit
end
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 1k 100g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g
let v_drive = ac3.v(drive)
let v_gate = ac3.v(gate)
let i_series = i(vprobe)
wrdata low.txt v_drive v_gate i_series
.endc
.end
