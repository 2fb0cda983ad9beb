* pa60 input match: 50 Ohm to the two CE base rows, with the bias feed point

.subckt match_in rfin base_lower base_upper feed gnd core_gnd

* shunt coil at the pad, Q = 10 at 60 GHz
lpad rfin pad_q 56.65p                       ; with the series caps, lifts the bases to 50 Ohm
rpad pad_q gnd 2.136

* damping at the pad, series resonant at 120 GHz
* The ports' own current crosses the core's ground return, which couples the output to the input above
* 100 GHz, where both ports are nearly lossless. The branch is 24 Ohm at 120 GHz and 116 Ohm at 60 GHz.
lstab rfin stab_q 100p
rstab stab_q stab_r 3.770
xrstab stab_r stab_c gnd rppd w=10e-6 l=0.5e-6    ; 20 Ohm
xcstab stab_c gnd cap_cmim w=3.37e-6 l=3.37e-6    ; 18 fF

* the input splits at the pad, one branch a core row, so that no feed crosses the array
* dc blocks, the series arms
xcblka rfin base_lower cap_cmim w=5.50e-6 l=5.50e-6 ; 46 fF
xcblkb rfin base_upper cap_cmim w=5.50e-6 l=5.50e-6

* shunt coils at the bases to the bias feed, Q = 10
lbasea base_lower basea_q 30.14p              ; tunes out most of the row's base capacitance
rbasea basea_q feed 1.136
lbaseb base_upper baseb_q 30.14p
rbaseb baseb_q feed 1.136

* rf ground at the feed point, on the core's ground straps so that the base coils' current stays off the return
xcfeda feed core_gnd cap_cmim w=36e-6 l=36e-6     ; two 2 pF units, well below the coils' reactance
xcfedb feed core_gnd cap_cmim w=36e-6 l=36e-6

* estimated wire capacitance
cwpad rfin gnd 10f
cwbasea base_lower gnd 3f
cwbaseb base_upper gnd 3f
.ends match_in
