* kniq_buf: output buffer of KNIQ, one a phase: the phase side of a tap stage (bi0, bi90, bi180,
* bi270, from the line's cell outputs t0p, t2p, t0n, t2n through kniq_tap) to its phase output
* (PH0, PH90, PH180, PH270) into 8 fF.
*
* What it does: two CMOS inverters in series, so OUT follows IN (non-inverting). The first is
* small against what else IN carries (the tap stage's 6-fin phase-side inverter drives IN, with the
* two trim DACs and their fixed capacitance on it); the second drives the phase load with edges
* near 12 ps. The trim DACs at IN move IN's edges, and the buffer passes the move to OUT.
*
* Devices and why (all slvt l=20n: the most drive a fin at 0.7 V, so the fewest fins, the least
* input load and power for the edge):
*   Nn1/Np1 nfin=24/24: twelve times the smallest inverter (2/2, input capacitance 0.25 fF at
*     tt), where everything else on the buffer input is six times the 1-fin tap stage's (kniq_tap's
*     header; kniq_ddac's Cbi is smaller by the difference): it drives the second inverter's 22
*     fins with a fan-out under 1, so that mid's edge is fast and the buffer's own noise moves the
*     edge little (at 8/8 fins, on a four-times design, the phase buffers' part of the
*     random-jitter estimate at ss was 0.146 ps, at 16/16 0.097 ps: design note "Random jitter: the
*     trim DACs and the phase path's loads").
*   Nn2/Np2 nfin=10/12: set the output edges at 8 fF plus the detector's input (about 1 fF);
*     the PMOS has two fins more than the NMOS, which makes rise and fall equal at tt.
*   {c_wire*wire_k} on the inner net mid and on OUT.
*
* Figures of the buffer with the 2/2 input stage (benches/buf.sp: 4 GHz, 8 fF + 1 fF load, input
* from a kit INVxp33 with 16 to 21 ps edges; _slow: input edges of 41 ps, 20 to 80 %, like a delay
* cell's tap):
*   corner          tr_ps  tf_ps  tpd_ps  duty_in -> duty_pct  cin_ff  power_uw  tpd_slow_ps  duty_in_slow -> duty_slow_pct
*   tt_0.70V_25C    11.87  11.85  21.88   49.07 -> 49.75       0.247   23.2      25.19        48.11 -> 49.17
*   ss_0.665V_100C  17.07  16.14  29.41   48.33 -> 49.03       0.212   20.9      34.10        45.56 -> 46.69
*   ff_0.735V_0C     9.01   9.30  17.33   49.44 -> 50.05       0.292   26.4      19.74        48.98 -> 49.90
*   The buffer adds +0.6 to +1.1 % of duty (its rising path is faster than its falling path);
*   the duty correction trims it with the rest. Four buffers draw about 0.1 mW at 4 GHz (tt),
*   against the IP's 4 mW; the load alone (9.15 fF at 0.7 V, 4 GHz) takes 18 uW of each 23.
.subckt kniq_buf IN OUT VDD VSS
Nn1 mid IN VSS VSS nmos_slvt l=20n nfin=24
Np1 mid IN VDD VDD pmos_slvt l=20n nfin=24
Nn2 OUT mid VSS VSS nmos_slvt l=20n nfin=10
Np2 OUT mid VDD VDD pmos_slvt l=20n nfin=12
* wire loads on the inner net and the output
Cmid mid VSS {c_wire*wire_k}
Cout OUT VSS {c_wire*wire_k}
.ends kniq_buf
