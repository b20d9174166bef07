# Per-phase trim: SEL went on cycling after the trim had settled

**What failed.** TrimPP (model/kniq/logic.py) froze its codes at the means once settled but kept
its slot schedule running, so SEL[1:0] went on stepping 0, 1, 2, 3 every slot (8 CKL cycles): the
slices' multiplexers switched the phases' loads at the slot rate for as long as the trim stayed
settled (no bench measured the modulation).

**Cause.** The settled flag stopped the searches only; the slot counter and the SEL sequence had
no state for the end.

**Fix.** Once settled the trim goes to a state REST: SEL held at kniq_pkg's TrimRestSel, the means
driven, no slot counting, until EN falls or CLR (tests/test_trim_pp.py: the rest held over 40
slots with TrimRestSel 0 and 3 and offsets of both signs; a TrimRestSel outside 0 to 3 refused).
TrimRestSel is 0: no run yet says which SEL state loads the phases most evenly; the phase loads in
each SEL state are measured elsewhere.
