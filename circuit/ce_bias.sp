.subckt ce_bias feed vcc gnd iref range

* reference input
* the copy's collector resistor holds its vce near the diode's, well below the 1.6 v soa limit
xqin iref iref gnd gnd npn13G2 Nx=1 m=4  ; four cells at 25 ua, little self-heating
xqcopy drop iref gnd gnd npn13G2 Nx=1 m=4  ; 1:1 copy into the pmos mirror
xrcopy pgate drop gnd rppd w=0.5u l=15.3u  ; 8 kohm

* x10 pmos mirror
* the reference cells sink, so their 1 ma must be sourced from vcc and only a pmos does that here.
* the pmos bulk is its n-well and goes to vcc, because a well at gnd would forward-bias the source junction
xpin pgate pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6  ; vsg near 1.25 v at 100 ua
xpout top pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=10 as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6  ; ten input units, 1 ma

* base-current helper
* a source follower is used because an npn follower from vcc would sit above the hbt's 1.6 v vce limit
xnhelp vcc top line gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=6.7e-12 ad=3.8e-12 ps=37.42e-6 pd=21.52e-6  ; about 0.2 ma in the high range, wide for pmos headroom
xrbleed line gnd gnd rppd w=0.5u l=38.6u  ; 20 kohm, keeps the helper on in the low range

* collector level shift
* the shift copies the helper's vgs, so the reference collectors sit within 0.2 v of the core's ce collector
* and self-heat like the core cells
xnshift top top shift gnd sg13_hv_nmos w=20u l=0.45u ng=4 m=5 as=6.7e-12 ad=3.8e-12 ps=37.42e-6 pd=21.52e-6  ; helper's density at 1 ma
xrshift shift coll gnd rppd w=1u l=0.7u  ; 250 ohm

* reference cells
xqref coll base_ref gnd gnd npn13G2 Nx=1  ; one cell at 1 ma, the core's density
xrref line base_ref gnd rppd w=0.5u l=5.74u  ; 3.09 kohm, about 30 times ballast plus base coil
xqlow coll base_low gnd gnd npn13G2 Nx=1  ; shares the 1 ma in the low range, 0.5 ma per cell
xrlow line base_low gnd rppd w=0.5u l=5.74u  ; same as xrref

* range switch
* range high pulls the xqlow base about 0.3 v below the line, the on-resistance only shifts that level
xroff base_low off gnd rppd w=0.5u l=8.87u  ; 4.7 kohm
xnoff off range gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4e-12 ad=1.9e-12 ps=21.36e-6 pd=10.76e-6  ; about 1 kohm at 1.08 v gate
xrpull range gnd gnd rppd w=0.5u l=78u  ; 40 kohm, an open pin selects the low range

* ballast to the core
xrfeed line feed gnd rppd w=3u l=0.89u  ; 100 ohm

.ends ce_bias
