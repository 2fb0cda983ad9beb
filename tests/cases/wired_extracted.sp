* pa_core, extracted by Magic
.subckt pa_core base coll vcc gnd
X0 vcc tap gnd rppd l=3.81u w=2u b=0
X1 vb2 gnd cap_cmim l=8.1u w=8.1u
X2 vb2 gnd cap_cmim l=8.1u w=8.1u
X3 mid base gnd gnd npn13g2 nx=1
X4 mid base gnd gnd npn13g2 nx=1
X5 coll vb2 mid gnd npn13g2 nx=1
X6 coll vb2 mid gnd npn13g2 nx=1
X7 vcc tap vb2 gnd npn13g2 nx=1
Cw0 base coll 1e-16
Cw1 base gnd 4e-14
Cw2 coll vb2 1.2e-14
Cw3 gnd vb2 2.5e-13
Cw4 gnd mid 6e-14
Cw5 mid vb2 2e-14
Cw6 tap vcc 3e-16
Cw7 gnd net_1_4_15_7 9e-16
Cw8 net_1_4_15_7 vb2 1.2e-17
Rfloat0 net_1_4_15_7 0 1e15
.ends pa_core
