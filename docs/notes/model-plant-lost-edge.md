# Model: the plant lost an input edge at a logic-cycle boundary

**What failed.** Closed around the logic's mirror at 3 GHz (tt parameters, band 5, ICP code 6),
the plant locked after 10 calls under PRESET but not after 13: the PFDs paired the wrong edges
(pulses of +330 ps) and VCTRL ran to VDD within one logic cycle. Seen by the logic's bench.

**Cause.** The plant kept its time as a running sum of 8 periods a call and launched an input
edge only when its time was not before the call's start, within 1e-18 s. At 3 GHz the period is
not exact in binary, the sum drifted past the edge's own time, and the edge on a call's boundary
was never launched: the rising-edge PFD then met an FB with no REF and opened DN, which it paired
with the next REF, a period late.

**Fix.** Time is a count of input cycles: input cycle k rises at t_base + (k - n_base) T plus the
phase shift, and each call launches exactly its eight cycles by index (model/kniq/plant.py). A
frequency change moves t_base and n_base. Test: tests/test_model.py,
test_no_edge_is_lost_at_call_boundaries (10, 13 and 200 calls under PRESET at 3 GHz).
