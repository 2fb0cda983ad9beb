* pa60 ${title}
.include "${header}"
.include "${netlist}"
.include "${top}"
.option method=gear reltol=1e-4 klu
${holds}

* supply through the package feed, as in the power testbench
vsup sup 0 ${vcc}
lsup sup sup_l 0.5n
rsup sup_l sup_m 0.1
vicc sup_m vcc 0
iref sup iref 100u
vrange range 0 ${vlogic}

* emf behind 50 ohm
vamp amp 0 pwl(${drive})
bemf emf 0 v=v(amp)*sin(2*pi*${f0}*time)
rsource emf rfin 50
${load}
xdut rfin rfout vcc 0 iref range pa60

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${saves}
tran ${tstep} ${tstop} ${tstart} ${tmax}
${lets}
wrdata wave.txt ${columns}
.endc

.end
