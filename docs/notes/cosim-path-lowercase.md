# Co-simulation: the compiled RTL not found from a folder with a capital letter

**What failed.** From a checkout or run folder whose path has a capital letter (the make target's
own run folders, `build/sim/loop/tt_0.70V_25C`, have one), the closed loop ran without its logic:
ngspice lowercases the whole deck, the file name in d_cosim's `sim_args` too, printed "Unable to
open" for the image, ran the transient on without the co-simulation and exited 0.

**Cause.** ngspice's parser lowercases every line of the netlist, the quoted `sim_args` strings
included; `.include` paths are read before that and survive.

**Fix.** The deck names the image by a link with a lowercase name in its run folder
(`sim_args=["rtl_loop.vvp"]`), which ngspice opens relative to its working directory, the run
folder; benches/loop.py makes the link (`rtl_link`, which refuses a name with a capital) to
`build/rtl/kniq_integ_cosim_loop.vvp`. tests/test_cosim_path.py runs a small deck with the logic
alone (tests/cases/cosim_path.sp) from a folder named with capitals and spaces through such a link,
and checks that the logic acted (DAC A at -5 after its first decision) and that the log has no
"Unable to open". The loop bench still refuses a log with "Unable to open".
