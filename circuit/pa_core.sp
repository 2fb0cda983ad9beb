* pa60 core: npn13G2 cascode and the common-base base driver

.subckt pa_core base coll vcc gnd

* cascode, about 1 mA an emitter, near the peak-fT density
xce mid base gnd gnd npn13G2 Nx=1 m=30       ; 30 mA in the high range
xcb coll vb2 mid gnd npn13G2 Nx=1 m=30       ; swings past BVceo on a stiff base

* base driver of the common-base device
* the lower leg holds two diode cells, so the CB emitter sits one rppd drop above ground at every corner
xrtop vcc tap gnd rppd w=2e-6 l=7.9e-6       ; 1.06 kOhm, top of the divider
xrbot tap dio gnd rppd w=2e-6 l=12.3e-6      ; 1.6 kOhm, CB emitter near 0.8 V, clear of CE saturation
xdio1 dio dio dmid gnd npn13G2 Nx=1          ; two diode cells track the follower and CB vbe
xdio2 dmid dmid gnd gnd npn13G2 Nx=1
xfol vcc tap vb2 gnd npn13G2 Nx=1 m=16       ; 0.27 mA a cell, vce under 1.5 V at 3.15 V
xrpd vb2 gnd gnd rppd w=4e-6 l=5.85e-6       ; 400 Ohm, 4.2 mA pull-down, above the worst reverse base current

* decoupling
xcvb2a vb2 gnd cap_cmim w=22.4e-6 l=22.4e-6  ; four 0.75 pF units, one beside each CB group
xcvb2b vb2 gnd cap_cmim w=22.4e-6 l=22.4e-6
xcvb2c vb2 gnd cap_cmim w=22.4e-6 l=22.4e-6
xcvb2d vb2 gnd cap_cmim w=22.4e-6 l=22.4e-6
xctap tap gnd cap_cmim w=25.8e-6 l=25.8e-6   ; 1 pF at the follower base

* estimated wire capacitance
cwbase base gnd 8f
cwmid mid gnd 6f
cwcoll coll gnd 12f
.ends pa_core
