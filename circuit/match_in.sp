* pa60 input match: 50 Ohm to the two CE base rows, with the bias feed point

.subckt match_in rfin base_lower base_upper feed gnd

* shunt coil at the pad, Q = 10 at 60 GHz
lpad rfin pad_q 63.65p                       ; with the series caps, lifts the bases to 50 Ohm
rpad pad_q gnd 2.400

* the input splits at the pad, one branch a core row, so that no feed crosses the array
* dc blocks, the series arms
xcblka rfin base_lower cap_cmim w=5.93e-6 l=5.93e-6 ; 54 fF
xcblkb rfin base_upper cap_cmim w=5.93e-6 l=5.93e-6

* shunt coils at the bases to the bias feed, Q = 10
lbasea base_lower basea_q 29.11p              ; tunes out most of the row's base capacitance
rbasea basea_q feed 1.097
lbaseb base_upper baseb_q 29.11p
rbaseb baseb_q feed 1.097

* rf ground at the feed point
xcfeda feed gnd cap_cmim w=36e-6 l=36e-6     ; two 2 pF units, well below the coils' reactance
xcfedb feed gnd cap_cmim w=36e-6 l=36e-6

* estimated wire capacitance
cwpad rfin gnd 10f
cwbasea base_lower gnd 3f
cwbaseb base_upper gnd 3f
.ends match_in
