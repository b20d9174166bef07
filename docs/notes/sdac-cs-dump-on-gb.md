# Shift DAC: dumps on gb pre-charged the joining bus

**What failed.** With transmission-gate steering and both buses dumped into gb = not G (design
note "Shift DAC (current-steering): single-device steering switches loaded the later edges from
their start"), code 63 still moved the shift 3.06 ps later than code 64 at tt_0.70V_25C and
8.18 ps at ss_0.665V_100C, against one-code steps of 0.16 to 0.26 ps elsewhere (bench act's
chain, a scratch sweep of 11 codes at 12 periods a code, transistors, not committed).

**Cause.** In the earlier sign the steering select x was gb itself, so the dump gate that lets a
bus go turned off one switch delay after gb had begun to swing: the leaving bus was pulled towards
gb's new level, the far rail from OUT, and then joined OUT with that charge, a kick that helped
the next edge. In the later sign x came from G, the dump turned off before gb swung, and there was
no kick. The middle code (earlier sign) was early by the kick; code 63 was not.

**Fix.** Static dumps that sit where OUT will be when the bus next joins it: the sink bus dumps
into d6d (D6 buffered: VDD in the earlier sign, where the sink joins OUT after the rising edge;
VSS in the later sign, after the falling edge), the source bus into d6b. The jump at code 63 fell
to 0.65 ps (tt) and 1.24 ps (ss); the rest came from G's load (design note "Shift DAC: G drove the
steering select in the later sign").

The cell of this note is not in the IP: it stands as docs/attempts/trim-dacs-current-steering.patch (design note "Trim DACs as current-steering cells (designed, not in the IP)").
