# d_cosim: a port wider than 32 bits stalls the simulation

**What failed.** benches/cosim_ctrl.sp, with kniq_ctrl_cosim's first wrapper (one 46-bit output
port), ran 5 ns of transient in 6 s and then made no progress for 18 minutes under `signoff sim`
at tt (stopped by hand). The same RTL ran its whole schedule in plain Icarus in 0.1 s.

**Cause.** ngspice's d_cosim with Icarus (simulation="ivlng") does not cope with a Verilog port
wider than 32 bits: in a bare deck (sources, adc_bridge, d_cosim, no transistors) the image with
its output port cut to 32 bits ran 12 ns in 0.6 s, with 33 or 40 bits it stalled at the first
change of the outputs (5 ns, one CKL edge after reset release). The integrators' image (27 bits)
never met it.

**Fix.** kniq_ctrl_cosim drives the A-device's one output vector through two ports, out_hi_o[13:0]
and out_lo_o[31:0] (d_cosim maps the vector onto the ports in declaration order, so the vector's
order is unchanged). The bare deck with it ran the 46 ns schedule in 3.7 s: EN at 7.03 ns, PRESET
low at 15.03 ns, lock at 21.03 ns, SEL 1 and code A = +1 at 39.03 ns, as the RTL's timeline says.
Keep every port of a d_cosim top at 32 bits or fewer.
