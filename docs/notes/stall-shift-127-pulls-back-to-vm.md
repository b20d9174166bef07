# Trim DACs: at shift 127 the DACs pull a buffer input back to VM after its edge

**What failed.** Bench stall at tt_0.70V_25C on the cells of commit fb65a4e (runs and command in
design note "Trim DACs: duty 0 or 511 with shift 0 stops every phase (bench stall, in
transient)"; transistors): at duty 0 with shift 127 every buffer input peaks at 0.518 V after its
rising edge and then sags to a held high level of 0.368 V (4 GHz) and 0.353 V (2 GHz), 36 and 21
mV over the buffer's VM of 0.332 V; at duty 511 with shift 127 it dips to 0.184 V after its
falling edge and comes back to 0.303 V (4 GHz), and at 2 GHz, with half periods long enough to
settle, to 0.345 V, above VM: PH0..PH270 then rose 20 or 21 times in 12 input periods (false
edges in the low half). At ff_0.735V_0C, 4 GHz, (511, 127) gave 24 rising edges a phase in 12 periods (held low level
0.391 V, VM 0.348 V) and (0, 127) a held high level 6 mV over VM; at ss_0.665V_100C, 4 GHz, the
same sets kept 0.068 and 0.077 V, at the 0.1 VDD asked. The extreme levels (peaks 0.518 / 0.644 V, troughs 0.025 / 0.184 V at tt, 4 GHz)
hide this: bench stall's margin is taken from the levels held for a quarter period since commit
ac43ddf.

**Cause.** At shift 127 the shift DAC's current makes each edge earlier: once the phase output
has switched, its gate G steers the "earlier" current of the next edge onto bi, against the tap
stage that now holds bi. With the duty DAC at an end code its static current points the same
way in one half (duty 0 sinks while bi is high, 511 sources while it is low), and the two
together pull bi back to within tens of mV of VM, and past it at 2 GHz. The stall
margin counts the currents that delay an edge (the "later" currents); these are the currents
that advance the next one, acting after the edge.

**Fix.** Not in this change. The redesigned current-steering DACs' stall margin needs the same
bound on the sum of both DACs' "earlier" currents at the worst code pair (duty 511 with shift
127, duty 0 with shift 127) against the tap stage's drive at VDD/2, not only on the later
currents; bench stall shows both.
