# Bench loop: a trim code read while its bits were changing

**What failed.** A run of bench loop with the logic in d_cosim (tt_0.70V_25C, the current-steering
duty DAC then under study on the buffer inputs; transistors) stopped after its transient with "du0
at 40.000 ns reads 312.944, between codes: a bit between levels": the bench read the trim's codes
at the run's last instant, and the logic had changed DU0 on the CKL edge just before it.

**Cause.** The logic changes a code on a CKL edge (2 ns apart at 4 GHz), and a new code takes
about 100 ps through the dac_bridge and its kit inverters. The bench read each code at fixed
instants (the release, the step, the run's end) and refused a reading between whole codes; a CKL
edge within 100 ps before one of those instants is a matter of where the run happens to end.

**Fix.** A code between levels at an instant is read again up to five steps of 100 ps earlier, and
the last whole reading stands; only a code between levels over those 500 ps is refused. The
bench's tests read a code caught on its way at the run's end (the reading before it) and one held
between levels for a nanosecond (refused).
