* pa60 output match: collector to 50 Ohm, collector feed and supply decoupling

.subckt match_out coll rfout vcc gnd

* collector feed coil, Q = 10 at 60 GHz
lfeed coll feed_q 40.41p                      ; resonates the collector and its exit
rfeed feed_q vcc 1.52

* collector loading, kept small: the output network holds S22
xrload coll vcc gnd rppd w=4e-6 l=41.89e-6     ; 2.7 kOhm, 1.5 % of the collector power

* dc block and series coil, the series arm to 50 Ohm, Q = 10
xcblk coll arm cap_cmim w=6.38e-6 l=6.38e-6   ; 62 fF, steps the pad up toward the collector
lser arm ser_q 219.18p                      ; with the pad's shunt pair, a second section for the band edges
rser ser_q rfout 8.26

* low-frequency loss at the pad keeps mu above 1 where the series cap opens
xrpad rfout gnd gnd rppd w=2e-6 l=11.5e-6    ; 1.5 kOhm

* shunt cap at the pad, a second resonator with the shunt coil
xcpad rfout gnd cap_cmim w=6.74e-6 l=6.74e-6  ; 69 fF

* shunt coil at the pad, Q = 10
lout rfout out_q 124.73p                      ; with the pad cap, steps 50 Ohm up toward the collector
rout out_q gnd 4.70

* supply decoupling at the coil's cold end
xcrf vcc gnd cap_cmim w=36e-6 l=36e-6        ; 2 pF rf ground
xcdec vcc dec cap_cmim w=82e-6 l=82e-6       ; 10 pF against the supply feed
xrdamp dec gnd gnd rppd w=20e-6 l=0.5e-6     ; 10 Ohm, damps the 0.5 nH feed

* estimated wire capacitance
cwcoll coll gnd 8f
cwout rfout gnd 10f
.ends match_out
