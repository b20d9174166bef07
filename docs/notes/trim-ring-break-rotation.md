# Per-phase trim: a rotating ring break and faster walks did not settle

**What failed.** Three ways to read slice 3's XOR as a fourth spacing loop, or to shorten the
trim's slowest plants, that were run in the model (model/kniq/logic.py's TrimPP, scratch
variants; plants of scripts/trim_time.py, 40 to 200 fixed seeds) and not landed:

1. *The break rotated over the four spacings, a round each* (four slots a round, every loop
   deciding in three rounds of four): on straight-line DACs 30 of 60 plants neither settled nor
   saturated. The duty loops' means dither one LSB with a period of two rounds; a loop that skips
   one round in four sees that dither at another phase after each skip, makes a move in the same
   direction, and loses its calm count: an eight-round limit cycle, every search within one or
   two codes.
2. *The break rotated every two rounds* (3, 3, 0, 0, 1, 1, 2, 2; a skip is then a whole dither
   period): 60 of 60 straight-line plants settled (median 434 cycles at RATE 0, count 4), but on
   bench act's measured kniq_sdac tables (tt, +7.3 ps chop) 2 of 200 settled. In one chop state
   the four own-state trips sum to some 29 ps (the chop's offset, the same sign on every slice),
   so the phase after the break jumps by about 80 codes when the break moves; on a shift DAC whose
   step and change of high time depend on the code (the table's bend and ends) each loop's trip
   then differs between configurations and the loops chase them (an eight-round limit cycle, the
   own-state codes moving between (61, 39, 89, 67) and (91, 69, 61, 37) at tt).
3. *Faster walks*: a search that, after its successive approximation, moves twice in the same
   direction doubling its next step (up to 4 or 8), or restarting a short approximation (4 or 8,
   then halving): 0 of 60 plants settled on the ff table (both), and on the straight-line plants
   the loops kept moving by two to four codes (the larger moves of one loop move the others'
   trips through the XOR's half high-time difference and the DAC's bend). A smaller first spacing
   step (16) cut the median by a round but doubled the slowest (ff: 1173 against 610 cycles):
   plants beyond its reach walk.
4. *The own-slot codes anchored on the means* (in a spacing slot the phase after the break, or the
   one after it, placed at its code in the means' configuration, the others by the exact steps
   from it, in place of centring the four codes): the chains then reach further from the middle
   code and clip. Anchored on the phase after the break, 1 or 2 of 200 plants settled on each
   measured table, the rest saturated (rule 2); on the next phase, 137 to 196 settled, up to 54
   saturated at ff, and the slowest grew (tt 863 against 537 cycles).
5. *The centring rounded to 8 or 16 codes* (so that the others' small moves do not shift every
   phase's code): the slowest plants moved by -20 to +120 cycles (ff 661 and 682 against 687, tt
   656 against 537) and more plants neither settled (up to 14 of 200 against up to 8).

**Cause.** The loops are coupled (the XOR reads half the two phases' duty difference; the shift
DAC moves high times; its step depends on the code), so every search must see one trip: a loop
deciding in two configurations of the ring, or moving by more than one LSB once the others are
near their trips, sets the others moving.

**Fix.** The landed trim reads the fourth loop in a configuration of its own (A: the remainder on
spacing 3, loops 0 to 2 decide; B: the remainder on spacing 1, loop 3 decides), six slots a round
(design note "Per-phase trim: a fourth spacing loop and rounded means"). The slowest plants' walk
is not fixed: they keep the cold start over 3 us.
