# Comparator: the latch PMOS pair set the offset (first sizing)

**What failed.** The first kniq_cmp had a PMOS input pair of 32 fins and a latch of 4-fin PMOS and
4-fin NMOS devices. A scratch run at tt_0.70V_25C (a slow differential ramp of 16 mV over 64
cycles at 500 MHz into the comparator through the detector's 40 k / 40 fF output filter,
common mode 0.27 V) found the trip point for a threshold shift on one device at a time
(`delvtrand`): +3.54 mV (one sigma for 32 fins) on an input device moved the trip by 3.5 mV, but
+10 mV (one sigma for 4 fins) on one latch PMOS moved it by 4.0 mV, more than the input pair. The
latch NMOS moved it by 1.0 mV and the reset devices by nothing measurable.

**Cause.** The latch PMOS devices sit in series with the input pair and carry its current in the
first phase of the decision, so their threshold offset is divided only by a gain of about 2.5.

**Fix.** Latch PMOS to 12 fins: +5.77 mV (one sigma) moved the trip by 2.25 mV. The sum over the
three device pairs, sqrt(2 x (3.5^2 + 2.25^2 + 1.0^2)), gives an input-referred sigma of 6.0 mV.
