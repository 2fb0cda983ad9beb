* pa60 load-pull point ${point} at corner ${corner}, ${view} core
.include "${header}"
.include "${netlist}"
${core}
.param wire_scale=1
.option klu method=gear reltol=1e-4

* supply feed and decoupling at the macro
vsup sup 0 {vdd}
vicc sup sup_meter 0
lsup sup_meter sup_feed 0.5n
rsup sup_feed vcc 0.1
cdec vcc core_gnd 2p
cdamp vcc damp 10p
rdamp damp core_gnd 7

* reference current and range
iiref sup iref 100u
vrange range 0 {vlogic}

* 50 ohm source, emf stepped in amplitude
vamp amp 0 pwl(${drive})
bemf emf 0 v=v(amp)*sin(2*pi*${f0}*time)
rsource emf rfin 50

xin rfin base_lower base_upper feed 0 core_gnd match_in
xbias feed vcc 0 iref range loop loop ce_bias
xcore base_lower base_upper coll1 coll2 coll3 vcc core_gnd ${core_name}

* feedback from the load node, which stands for rfout of pa60
xfb out base_lower base_upper 0 feedback

* core ground return as in pa60
${ground}

* feed path and tuner of every collector section, the tuners joined at the load
${tuner}

* load, returned through the output port
rload out port 50
vport port 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin ${ac_points} ${ac_start} ${ac_stop}
let s22 = 2*v(out) - 1
wrdata s22.txt s22
save v(emf) v(out) i(vicc)
tran ${tstep} ${tstop} 0 ${tmax}
let icc = i(vicc)
wrdata wave.txt emf out icc
.endc

.end
