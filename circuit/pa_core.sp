* pa60 core: npn13G2 cascode, per-cell VB2 decoupling and the common-base base driver

.subckt pa_core base_lower base_upper coll1 coll2 coll3 vcc core_gnd

* cascode cells, one instance a cell for its own mismatch draw and thermal node
* cells 1 to 15 form the lower row and 16 to 30 the upper, each row with its own base port.
* The collectors of five columns share one strap section and its port (cells 1-5 and 16-20 on coll1,
* 6-10 and 21-25 on coll2, 11-15 and 26-30 on coll3), so the output network joins each section at its middle
* each cell carries about 1 mA, near the peak-fT density. The CB device swings past BVceo on a stiff base,
* and its 100 fF decoupling unit (8.1 um square) sits over it with its own tie to the CE emitter below
xce1 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb1 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd1 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce2 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb2 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd2 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce3 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb3 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd3 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce4 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb4 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd4 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce5 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb5 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd5 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce6 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb6 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd6 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce7 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb7 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd7 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce8 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb8 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd8 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce9 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb9 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd9 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce10 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb10 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd10 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce11 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb11 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd11 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce12 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb12 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd12 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce13 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb13 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd13 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce14 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb14 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd14 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce15 mid base_lower core_gnd core_gnd npn13G2 Nx=1
xcb15 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd15 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce16 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb16 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd16 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce17 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb17 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd17 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce18 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb18 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd18 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce19 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb19 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd19 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce20 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb20 coll1 vb2 mid core_gnd npn13G2 Nx=1
xcd20 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce21 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb21 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd21 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce22 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb22 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd22 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce23 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb23 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd23 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce24 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb24 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd24 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce25 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb25 coll2 vb2 mid core_gnd npn13G2 Nx=1
xcd25 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce26 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb26 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd26 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce27 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb27 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd27 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce28 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb28 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd28 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce29 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb29 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd29 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6
xce30 mid base_upper core_gnd core_gnd npn13G2 Nx=1
xcb30 coll3 vb2 mid core_gnd npn13G2 Nx=1
xcd30 vb2 core_gnd cap_cmim w=8.1e-6 l=8.1e-6

* follower, 0.15 mA a cell, vce under 1.5 V at 3.15 V
xfol1 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol2 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol3 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol4 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol5 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol6 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol7 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol8 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol9 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol10 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol11 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol12 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol13 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol14 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol15 vcc tap vb2 core_gnd npn13G2 Nx=1
xfol16 vcc tap vb2 core_gnd npn13G2 Nx=1

* divider of equal 530 Ohm units, two above the tap and three below
* the lower leg holds two diode cells, so the CB emitter sits one rppd drop above ground at every corner
xrtop1 vcc top1 core_gnd rppd w=2e-6 l=3.81e-6
xrtop2 top1 tap core_gnd rppd w=2e-6 l=3.81e-6
xrbot1 tap bot1 core_gnd rppd w=2e-6 l=3.81e-6
xrbot2 bot1 bot2 core_gnd rppd w=2e-6 l=3.81e-6
xrbot3 bot2 dio core_gnd rppd w=2e-6 l=3.81e-6
* the diode cells track the follower and CB vbe. Two chains halve their current density, so the tap falls
* by 0.8 Vt ln 2 and vb2 holds with the follower at 2.3 mA instead of 4.0 mA
xdio1 dio dio dmid core_gnd npn13G2 Nx=1
xdio2 dmid dmid core_gnd core_gnd npn13G2 Nx=1
xdio3 dio dio dmid2 core_gnd npn13G2 Nx=1
xdio4 dmid2 dmid2 core_gnd core_gnd npn13G2 Nx=1
xctap tap core_gnd cap_cmim w=25.8e-6 l=25.8e-6   ; 1 pF at the follower base

* pull-down
xrpd vb2 core_gnd core_gnd rppd w=2.7e-6 l=6.64e-6     ; 670 Ohm, 2.9 mA at fast_hot 3.15 V, four times the largest reverse base current

.ends pa_core
