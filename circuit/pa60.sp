* pa60 top: connects the blocks

* scales every estimated wiring inductor; 1 in every gating bench
.param wire_scale=1

.subckt pa60 rfin rfout vcc gnd iref range
xin rfin base_lower base_upper feed gnd core_gnd match_in
xbias feed vcc gnd iref range loop loop ce_bias
xcore base_lower base_upper coll1 coll2 coll3 vcc core_gnd pa_core
xout coll1 coll2 coll3 rfout vcc gnd core_gnd match_out
xfb rfout base_lower base_upper gnd feedback

* core ground return
* the drawn core returns through its two TopMetal1 edge straps, 196 um wide and 20 um to the macro ground,
* 0.44 pH by the wiring estimate; 0.6 pH and 2 mOhm are kept for margin. The supply and base feed
* decoupling of the matches tie to the straps, so the rf current of the feed coils and the base coils
* closes beside the emitters and not through the return.
lret core_gnd ret {0.6p*wire_scale}
rret ret gnd 2m
.ends pa60
