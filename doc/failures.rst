Design failures
===============

Each entry is a failure met while the first cut of pa60 was brought up on transistors, with its cause and
the fix that was kept. All runs are schematic runs with the kit's models.

Collector loading cost the efficiency
-------------------------------------

The first output match held S22 below -13 dB at typical with a 160 Ohm rppd from the collector to the
decoupled supply. The load took a third of the collector power, so OP1dB fell from 13.6 dBm to 11.1 dBm
and PAE at OP1dB to 10 % at typical. The loading was swept with the match refitted at each value, and
540 Ohm was kept. It holds S22 near -9 dB at the worst corner and gives back most of the power.

Common-emitter device saturating at a 0.65 V emitter
----------------------------------------------------

With the divider set for a CB emitter at 0.65 V, the node swung by 160 mV at 1 dB compression, and its
trough fell to 0.5 V while the CE base peaked near 1.0 V. The CE device entered saturation and the gain
fell early and softly. The lower divider resistor was raised so that the CB emitter sits near 0.8 V,
which moved the compression about 1 dB higher. The collector still has room above the CB knee.

Stability factor at 1 GHz resting on the output's loss
------------------------------------------------------

Below 10 GHz the output DC block opens, and S22 approached 1 with no loss behind it. mu then equals
1 / abs(S22) and sat at 1.00004 at 1 GHz, a figure that a corner could push under 1. A 1.5 kOhm rppd from
RFOUT to ground gives the output some loss at low frequency, and mu at 1 GHz is now about 1.06. It costs
under 0.2 dB of gain at 60 GHz.

Base-current helper above the npn's collector-emitter limit
-----------------------------------------------------------

An npn emitter follower as the base-current helper of the CE bias, with its collector at VCC, sat at 2.0 to
2.3 V collector-emitter voltage, beyond the model's 1.6 V limit, and its base current reversed from
avalanche above about 1.7 V. The helper is a thick-oxide NMOS source follower instead. The CB base
follower in the core runs at 1.3 to 1.5 V for the same reason.

Input match off centre at fast_cold
-----------------------------------

The match fitted at typical gave S11 of -7.4 dB at fast_cold, where the CE base capacitance is largest.
The input and output elements were refitted on all five corners at once for the least worst-case
reflection, which is now near -9 dB at every corner.
