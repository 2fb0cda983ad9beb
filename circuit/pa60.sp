* pa60 top: connects the blocks

.subckt pa60 rfin rfout vcc gnd iref range
xin rfin base feed gnd match_in
xbias feed vcc gnd iref range ce_bias
xcore base coll vcc gnd pa_core
xout coll rfout vcc gnd match_out
.ends pa60
