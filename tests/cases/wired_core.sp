* two cascode cells and a follower, for the wired view's tests
.subckt pa_core base coll vcc gnd
xce1 mid base gnd gnd npn13G2 Nx=1
xcb1 coll vb2 mid gnd npn13G2 Nx=1
xcd1 vb2 gnd cap_cmim w=8.1e-6 l=8.1e-6
xce2 mid base gnd gnd npn13G2 Nx=1
xcb2 coll vb2 mid gnd npn13G2 Nx=1
xcd2 vb2 gnd cap_cmim w=8.1e-6 l=8.1e-6
xfol1 vcc tap vb2 gnd npn13G2 Nx=1
xrtop1 vcc tap gnd rppd w=2e-6 l=3.81e-6    ; divider unit
.ends pa_core
