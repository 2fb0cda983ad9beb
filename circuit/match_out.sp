* pa60 output match: the three collector sections to 50 Ohm, collector feed and supply decoupling

.subckt match_out coll1 coll2 coll3 rfout vcc gnd core_gnd

* Each section's feed coil and dc block join at its port on the collector strap, and their two lines
* run apart from there to the core's edge. The lines are TopMetal2, estimated by the wiring table's rule
* (L' = mu0 h / (w + 2 h), the kit's sheet resistance, half of each line's capacitance at either end).

* feed lines, 40 um of 4 um TopMetal2, 30 um of it over TopMetal1 (18.3 pH, 0.11 Ohm, 4 fF)
lfline1 coll1 fline1_r {18.3p*wire_scale}
rfline1 fline1_r fline1 0.11
lfline2 coll2 fline2_r {18.3p*wire_scale}
rfline2 fline2_r fline2 0.11
lfline3 coll3 fline3_r {18.3p*wire_scale}
rfline3 fline3_r fline3 0.11

* feed coils, Q = 10 at 60 GHz
lfeed1 fline1 feed1_q 68.72p                     ; with its line, resonates the section's collector
rfeed1 feed1_q vcc 2.591
lfeed2 fline2 feed2_q 68.72p
rfeed2 feed2_q vcc 2.591
lfeed3 fline3 feed3_q 68.72p
rfeed3 feed3_q vcc 2.591

* block lines, 40 um of 8 um TopMetal2, 30 um of it over TopMetal1 (14.5 pH, 0.06 Ohm, 5 fF)
lbline1 coll1 bline1_r {14.5p*wire_scale}
rbline1 bline1_r bline1 0.06
lbline2 coll2 bline2_r {14.5p*wire_scale}
rbline2 bline2_r bline2 0.06
lbline3 coll3 bline3_r {14.5p*wire_scale}
rbline3 bline3_r bline3 0.06

* dc blocks into the combiner
xcblk1 bline1 arm1 cap_cmim w=30.00e-6 l=30.00e-6  ; 1.35 pF, near a short at 60 GHz
xcblk2 bline2 rfout cap_cmim w=14.69e-6 l=14.69e-6  ; 326 fF, its reactance stands in for the outer combiner lines
xcblk3 bline3 arm3 cap_cmim w=30.00e-6 l=30.00e-6

* combiner, the outer sections over 56.5 um of 10 um TopMetal2 over TopMetal1 (16.4 pH, 0.06 Ohm, 11 fF)
lcomb1 arm1 comb1_r {16.4p*wire_scale}
rcomb1 comb1_r rfout 0.06
lcomb3 arm3 comb3_r {16.4p*wire_scale}
rcomb3 comb3_r rfout 0.06

* low-frequency loss at the pad keeps mu above 1 where the dc blocks open
xrpad rfout gnd gnd rppd w=2e-6 l=11.5e-6    ; 1.5 kOhm

* supply decoupling at the coils' cold end, on the core's ground straps, so that the collector current
* through the feed coils closes beside the emitters and not through the core's ground return
xcrf vcc core_gnd cap_cmim w=36e-6 l=36e-6        ; 2 pF rf ground
xcdec vcc dec cap_cmim w=82e-6 l=82e-6            ; 10 pF against the supply feed
xrdamp dec core_gnd core_gnd rppd w=20e-6 l=0.5e-6    ; 10 Ohm, damps the 0.5 nH feed

* estimated line capacitance
cwf1a coll1 gnd 2f
cwf1b fline1 gnd 2f
cwf2a coll2 gnd 2f
cwf2b fline2 gnd 2f
cwf3a coll3 gnd 2f
cwf3b fline3 gnd 2f
cwb1a coll1 gnd 2.5f
cwb1b bline1 gnd 2.5f
cwb2a coll2 gnd 2.5f
cwb2b bline2 gnd 2.5f
cwb3a coll3 gnd 2.5f
cwb3b bline3 gnd 2.5f
cwc1a arm1 gnd 5.5f
cwc1b rfout gnd 5.5f
cwc3a arm3 gnd 5.5f
cwc3b rfout gnd 5.5f
cwout rfout gnd 10f
.ends match_out
