# Layout: the flow's hold repair stopped on a kit adder cell (ODB-1200)

**What failed.** kniq_trim alone through the stock OpenROAD flow (scratch runs, scripts/flow.tcl's
design settings, kniq_ctrl's constraints for kniq_trim's ports, ASAP7, 2.0 ns) stopped in the
clock tree stage's timing repair: after the setup repair (+13.6 ps), the hold repair found 690
endpoints (the worst -185.9 ps, rst_ni's removal at the searches' reset pins) and stopped with
`[ERROR ODB-1200] InsertBufferBeforeLoads: Load pin '_9220_/SN' is not connected to net
'_1305_'`, SN being an output of the kit's half adder HAxp5. The same with HOLD_SLACK_MARGIN 0.

**Cause.** The platform's adder map (ADDER_MAP_FILE, the kit's FAx1 and HAxp5 cells for the
adders) leaves cells whose inverted outputs the buffer insertion does not follow; a failure of the
installed tool, not of the design.

**Fix.** With ADDER_MAP_FILE empty (the adders built of the kit's plain gates) the same design went
through: placement +253.8 ps, clock tree +233.9 ps, global route +155.1 ps, no hold violation;
routed with no router violation, scripts/flow_timing.tcl on the extracted parasitics: setup
+230.5 / +808.7 ps and hold +71.2 / +30.8 ps at the slow / fast corner. The plain gates were
faster here than the adder cells (-28.7 ps after placement with them). Not changed in
scripts/flow.tcl, whose design is kniq_ctrl: its run with kniq_trim inside decides.
