# Bench quad: the same mismatch in every deck of a seed

**What failed.** A first check printed the comparator's and detector's drawn offsets
(`@n.xcmp.nin_p[delvtrand]`) from two decks with the same `.option seed`: one deck held the
comparator before the detector, the other after; the draws differed.

**Cause.** ngspice draws agauss() in the order in which it expands the device lines: the same
seed gives the same offsets only to the same sequence of devices.

**Fix.** Every deck of one seed begins with the same instances in the same order: the comparator,
the detector and the bias (first in the bench's copy of the analog top, and first at the top of
the detector's and the comparator's own decks); bench drivers and loads come after the device
under test. A prefix of the sequence then draws alike (tried: the same values in the full deck
and in a deck of the detector and comparator alone). The bench prints these devices' offsets
from every deck and stops when they differ.
