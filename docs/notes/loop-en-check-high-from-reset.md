# Bench loop: its check of the logic still waited for EN to rise after the reset

**What failed.** Bench loop with kniq_ctrl in d_cosim ran its transient at tt, ss and ff (`signoff
sim signoff/kniq.toml loop --corner C`, commit fb65a4e, transistors), and each bench then stopped
with "EN never rose after the reset's release: the logic did not act", although the logic's
record showed EN high, PRESET released at 7.56 / 9.85 ns and the trim moving its codes.

**Cause.** The bench's check of the logic's record (benches/loop.py, measure_logic) asked for an
EN edge after the reset's release, from the time when the sequencer raised EN on a CKL edge. EN is
now high from reset (kniq_seq: CKL comes through the biased line, design note "Logic: EN raised on
the clock that EN starts"), so it rises with the supplies, before the release, and the check found
no edge after it.

**Fix.** The check asks for EN to have risen at all (before or after the release) and never to
fall after that, and for PRESET to fall after both the release and EN's rise (commit e6cd941, with
tests of an EN high before the release, an EN that falls, and a PRESET released before the
reset's release). The three runs' own records, measured again with the fixed check, gave the lock
figures that the CI run of commit 03270a8 gave.
