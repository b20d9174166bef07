# Duty: the loops trim a pair's difference, not each phase's duty

**What failed.** Bench duty (tt_0.70V_25C, no mismatch, transistors, first run): after the duty
loops settled, the phases at 45 % input read 51.6, 50.2, 53.7 and 43.4 % (PH0..PH270) and at
40 % input 47.2, 44.0, 51.2 and 49.4 %; the row asks 49 to 51 % for each. Before the trim, at
50 % input (bench quad, seed 1), PH0 and PH180 read 48.1 and 46.0 %: their sum is 94 %, not 100 %.

**Cause.** The detector's duty modes switch at the crossings of PH0 and PH180 (and of PH90 and
PH270): they measure half the difference of the two high times, and the logic drives each pair
antisymmetrically (+d on one DAC, -d on the other). What both phases of a pair share, a high
pulse shortened alike by the chain from the cell output to the phase (the tap stage's 1-fin
inverter into bi, then the buffer), is seen by no mode and moved by no code. The duty DAC's own
moves are lopsided on bi (sourcing moves the rising edge about three times as far as the falling
one), so the pair's sum moves with the code too. At 40 % input the DAC codes also reach their
end (x0 still -5 ps at +-31).

**Fix (not landed).** A balanced tap stage (rise and fall alike into bi) for the systematic part;
a detector mode for the common duty of a pair (XOR of PH0 and PH180 has a high fraction of
(high0 + high180) / T) with a second integrator a pair driving both DACs with the same sign, or a
single-ended duty mode a phase; more range (more current a code, or more bits) for 40 and 60 %.

## Runs recorded in the datasheet before it was cut

Bench duty's first run as the datasheet recorded it (`tclsh scripts/deck.tcl duty tt_0.70V_25C` on
the benches and cells of commit d47d5ec; transistors, no mismatch, band 3; 3472 s of CPU; the
phases at the end of the dither farther from 50 %): after trim 43.7 / 43.9 / 49.1 / 54.7 % at 40 %
input and 46.7 / 46.4 / 46.6 / 46.5 % at 45 %, 45.7 to 47.2 % at 50 and 55 %, 44.7 to 52.8 % at
60 %; 40 and 60 % saturated (duty codes at +-31). The table of the five inputs is in design note
"Trim benches of the pair-mode trim (benches quad and duty on benches/trimbench.py): their runs".
Its 45 and 40 % figures differ from the ones at the top of this note (51.6 / 50.2 / 53.7 / 43.4 % and
47.2 / 44.0 / 51.2 / 49.4 %), which were committed at 172c509 (the run not named), before the datasheet's record of the run
(commit 72efdf9); that record, with its command, tree and CPU time, is the later one. Both leave
most trimmed phases outside 49 to 51 %, which is what this note's cause explains.
