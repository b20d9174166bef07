# KNIQ: make targets. Each calls a Tcl script (decks, RTL, flow) or the project's Python.
#   make setup                       install what the project uses (apt and Python packages)
#   make test                        set up, build the RTL, run the tests
#   make signoff                     set up, build the RTL, run the whole sign-off (the main job)
#   make sim BENCH=line CORNER=tt_0.70V_25C [WIRE=2]   one bench at one corner, decks written by Tcl
#   make wire2x                      the whole sign-off with every wire load doubled (recorded run)
#   make benches                     every block bench at every corner (decks by Tcl; not part of CI)
#   make line-skew                   the line bench with its 4 GHz spacing run, every corner (recorded)
#   make quad, make duty             the quadrature and the duty bench (benches/sweeps.toml, not in
#                                    CI), every corner
#   make plots                       the plots of docs/plots from fresh runs at tt
#   make flow                        kniq_ctrl through the stock OpenROAD flow (build/flow), timed at
#                                    the kit's slow and fast Liberty; prints bench flow's figures
#   make layout-plot [FLOW_OUT=DIR]  docs/plots/logic_layout.png from the final GDS of a flow run in
#                                    DIR (default build/flow; bench flow's run: its folder flow/)
PYTHON ?= python3
BENCH  ?= line
CORNER ?= tt_0.70V_25C
WIRE   ?= 1
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

.PHONY: setup rtl test sim signoff wire2x benches plots line-skew quad duty flow layout-plot

setup:
	bash scripts/setup.sh

rtl:
	tclsh scripts/rtl.tcl

test: setup rtl
	$(PYTHON) -m pytest -q tests

sim: rtl
	tclsh scripts/deck.tcl $(BENCH) $(CORNER) $(WIRE)

signoff: setup rtl
	signoff run signoff/kniq.toml

wire2x: setup rtl
	signoff run signoff/kniq.toml -D wire=2 --out build/signoff/kniq-wire2

# signoff run skips the benches that no row uses: this target runs them, one deck a corner.
BLOCK_BENCHES = pfd pump div buf cosim_ctrl line_mismatch noise
CORNERS = tt_0.70V_25C ss_0.665V_100C ff_0.735V_0C
benches: rtl
	@status=0; for b in $(BLOCK_BENCHES); do for c in $(CORNERS); do \
	  tclsh scripts/deck.tcl $$b $$c $(WIRE) || status=1; done; done; exit $$status

# The line bench with its 4 GHz run of every tap's real load (spacings and duties at the lock
# point): at every corner, at the corner's own temperature (not part of CI, for its CPU time).
line-skew: rtl
	@status=0; for c in $(CORNERS); do tclsh scripts/deck.tcl line $$c $(WIRE) --skew || status=1; done; exit $$status

# The quadrature row's bench and the duty row's (benches/sweeps.toml: too long for CI):
# every corner.
quad duty: rtl
	@status=0; for c in $(CORNERS); do tclsh scripts/deck.tcl $@ $$c $(WIRE) || status=1; done; exit $$status

plots: rtl
	tclsh scripts/deck.tcl loop tt_0.70V_25C
	tclsh scripts/deck.tcl line tt_0.70V_25C 1 --points 7
	$(PYTHON) scripts/plots.py build/sim/loop/tt_0.70V_25C build/sim/line/tt_0.70V_25C docs/plots
	tclsh scripts/deck.tcl noise tt_0.70V_25C
	$(PYTHON) scripts/phase_noise_plot.py build/sim/noise/tt_0.70V_25C docs/plots/phase_noise_tt.png

# The logic's layout: scripts/flow.tcl (NUM_CORES from the environment, default 4), then the
# figures that bench flow prints, read from the same run. A failing flow or an unreadable report
# fails the target.
flow:
	tclsh scripts/flow.tcl build/flow
	$(PYTHON) benches/flow.py --read build/flow

FLOW_OUT ?= build/flow
layout-plot:
	$(PYTHON_EXE) scripts/layout_plot.py $(FLOW_OUT)/results/asap7/kniq_ctrl/base/6_final.gds docs/plots/logic_layout.png
