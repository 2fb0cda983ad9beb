* pa60 shunt feedback from the output to the two CE base rows

.subckt feedback rfout base_lower base_upper gnd

* one branch a row, a dc block and an rppd in series
* the branches lower the output resistance that the network sees at the collectors, which holds S22.
* The fit takes both parts to their least size, so each branch is nearly a 4 fF capacitor.
xcfba rfout fba cap_cmim w=1.50e-6 l=1.50e-6      ; 4 fF, and a dc block that keeps the base level put
xrfba fba base_lower gnd rppd w=2e-6 l=2.00e-6 ; 293 Ohm, 2 um wide for up to 2.4 mA rms at 18.5 dBm out
xcfbb rfout fbb cap_cmim w=1.50e-6 l=1.50e-6
xrfbb fbb base_upper gnd rppd w=2e-6 l=2.00e-6
.ends feedback
