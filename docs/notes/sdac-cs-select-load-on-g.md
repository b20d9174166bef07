# Shift DAC: G drove the steering select in the later sign

**What failed.** With static dumps (design note "Shift DAC: dumps on gb pre-charged the joining
bus") the shift still stepped 0.65 ps at tt_0.70V_25C and 1.24 ps at ss_0.665V_100C from code 63
to 64, both edges of code 63 later (tt: rise 1.06 ps, fall 0.23 ps), against one-code steps of 0.2
to 0.3 ps (bench act's chain, a scratch sweep of 11 codes at 12 periods a code, transistors).

**Cause.** The select x = D6 xor G was a transmission-gate mux of gb (earlier sign) and G itself
(later sign): in the later sign the phase output G drove x's four switch gates and xb's inverter
through the mux, a load that the earlier sign did not put on it.

**Fix.** The mux takes gb or gbb = not gb, so that G drives only the one gb inverter in both signs
(two more transistors). The step from 63 to 64 fell to 0.26 ps at tt (with the element length of
that run, 200 nm), 0.46 ps at ss and 0.19 ps at ff (400 nm).

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
