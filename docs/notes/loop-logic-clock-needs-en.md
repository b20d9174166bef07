# Bench loop: the logic's clock needs the EN that the logic gives

**What failed.** Bench loop with kniq_ctrl in d_cosim driving the IP's EN, PRESET, band and pump
code (the short-schedule image, its reset released at 0.5 ns; a scratch run of 18 ns at each corner,
transistors): the logic never left its reset state. At tt, EN stayed low for the whole run, the
band at ParkBand (8) and the pump code at ParkIcp (0), the wrapper's reset values; REF never rose
(0 V throughout) and VCTRL sat at 0.266 V. Neither PRESET's release nor any state figure came.

**Cause.** The logic's clock CKL is kniq_div8 on REF, and REF is the loop side of cell 0's tap: a
current-starved cell, which switches only once EN has started the bias. The sequencer raises EN
on its second CKL edge after reset, so with EN low no CKL edge ever comes. The logic bench and bench
cosim_ctrl clock the logic from their own CKL, and the earlier loop deck held EN high from the
bench, so the loop was never closed through the sequencer's EN before.

**Fix in the bench.** The IP's EN is held high from power-up by a kit inverter (as in the deck
before the logic drove it); the logic's EN goes to its own kit inverter and is recorded
(`st_en`), and the bench fails when it never rises after the reset (`measure_logic`). PRESET, the
band and the pump code are the logic's.

**Not fixed: the IP.** In the product the sequencer cannot start the IP. A fix belongs to the IP
or the logic, not the bench: for example CKL from the receiver's output (if it runs without the
bias: not checked), or EN high out of reset with the bias wait counted from there. Neither was
tried here.

**Also seen: CKL edges before REF runs (ff).** In the scratch run at ff_0.735V_0C with the IP's EN
high from power-up and the logic's reset released at 0.5 ns, the logic's EN (its second CKL edge
after reset) rose at 0.90 ns, while REF's first rising edge came at 1.60 ns (the link clock starts
at 1 ns): kniq_div8's output gave two rising edges of its own as the IP powered up. At tt and ss
the first CKL edges followed REF (REF from 2.35 ns at tt, 3.16 ns at ss; the logic's EN at 5.55
and 7.84 ns). The sequencer's bias wait counts such edges as cycles; a reset released after CKL
runs from REF (or a divider that starts from a known state) would not. Not changed in the deck.

The deck with the logic that these runs used landed in commit fb65a4e, with the trim's wait at 2 cycles at every RATE (design note "Bench loop: the short image's trim wait was one number for a per-RATE field").
Later the same day the logic itself took the second way: EN high in every state and from reset on (design note "Logic: EN raised on the clock that EN starts"); the deck's own EN from power-up is then what the logic gives too.
