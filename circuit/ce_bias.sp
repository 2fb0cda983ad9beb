.subckt ce_bias feed vcc gnd iref range drive gate

* reference input
* the input copy is nmos, because an npn pair would add two 10 % area draws (m shares one draw) to the core current.
* the copy's drain resistor keeps its vds within about 0.4 v of the diode's vgs over the corners
xnin iref iref gnd gnd sg13_hv_nmos w=40u l=2u ng=8 as=9.1e-12 ad=7.6e-12 ps=53.64e-6 pd=43.04e-6  ; vgs near 0.92 v at 100 ua, large for matching
xncopy drop iref gnd gnd sg13_hv_nmos w=40u l=2u ng=8 as=9.1e-12 ad=7.6e-12 ps=53.64e-6 pd=43.04e-6  ; 1:1 copy into the pmos mirror
xrcopy pgate drop gnd rppd w=0.5u l=15.3u  ; 8 kohm

* x20 pmos mirror
* the reference cells sink, so their 2 ma must be sourced from vcc and only a pmos does that here.
* the pmos bulk is its n-well and goes to vcc, because a well at gnd would forward-bias the source junction
xpin pgate pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6  ; vsg near 1.25 v at 100 ua
xpout drive pgate vcc vcc sg13_hv_pmos w=20u l=1u ng=4 m=20 as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6  ; twenty input units, 2 ma

* base-current helper
* a source follower is used because an npn follower from vcc would sit above the hbt's 1.6 v vce limit
* its gate leaves the cell as a port of its own and is joined to drive in the parent, so a bench can open the loop there
xnhelp vcc gate line gnd sg13_hv_nmos w=30u l=0.45u ng=6 as=8.6e-12 ad=5.7e-12 ps=48.18e-6 pd=32.28e-6  ; about 0.3 ma in the high range, wide for pmos headroom
xrbleed line gnd gnd rppd w=0.5u l=38.6u  ; 20 kohm, keeps the helper on in the low range

* collector level shift
* the shift copies the helper's vgs, so the reference collectors sit within 0.2 v of the core's ce collector
* and self-heat like the core cells
xnshift drive drive shift gnd sg13_hv_nmos w=20u l=0.45u ng=4 m=10 as=6.7e-12 ad=3.8e-12 ps=37.42e-6 pd=21.52e-6  ; helper's density at 2 ma
xrshift shift coll gnd rppd w=2u l=0.7u  ; 125 ohm

* reference cells
* two cells a range, each a separate instance with its own base resistor, so the reference averages two area draws
xqref1 coll base_ref1 gnd gnd npn13G2 Nx=1  ; 1 ma, the core's density
xrref1 line base_ref1 gnd rppd w=0.5u l=2.21u  ; 1.29 kohm, about 30 times ballast plus base coil
xqref2 coll base_ref2 gnd gnd npn13G2 Nx=1  ; same as xqref1
xrref2 line base_ref2 gnd rppd w=0.5u l=2.21u  ; same as xrref1
xqlow1 coll base_low1 gnd gnd npn13G2 Nx=1  ; shares the 2 ma in the low range, 0.5 ma per cell
xrlow1 line base_low1 gnd rppd w=0.5u l=2.21u  ; same as xrref1
xqlow2 coll base_low2 gnd gnd npn13G2 Nx=1  ; same as xqlow1
xrlow2 line base_low2 gnd rppd w=0.5u l=2.21u  ; same as xrref1

* range switch
* range high pulls the xqlow bases about 0.3 v below the line, the on-resistance only shifts that level
xroff1 base_low1 off gnd rppd w=0.5u l=8.87u  ; 4.7 kohm
xroff2 base_low2 off gnd rppd w=0.5u l=8.87u  ; 4.7 kohm
xnoff off range gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6  ; about 0.5 kohm at 1.08 v gate, both legs
xrpull range gnd gnd rppd w=0.5u l=78u  ; 40 kohm, an open pin selects the low range

* ballast to the core
xrfeed line feed gnd rppd w=8u l=0.96u  ; 40 ohm, low enough that the rectified base current leaves the base level put

.ends ce_bias
