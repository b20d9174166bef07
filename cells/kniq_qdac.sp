* kniq_qdac: 5-bit rising-edge current DAC at a phase buffer's input: the quadrature actuator.
* Not in the IP since commit 362a710: kniq_ana's per-phase trim put a kniq_ddac and a kniq_sdac on
* each buffer input and four kniq_qdet_pp slices, each with its own kniq_cmp, in place of kniq_dac,
* kniq_qdac and kniq_qdet. The cell is kept because the logic's present pair-mode plant
* (model/kniq/plant.py) and bench cosim_integ still model the pair-mode trim that drove it, until
* the per-phase logic is built; no bench of the sign-off configuration uses it.
*
* What it does: while its phase output G is still low, it sources a current of D4..D0 LSBs into
* OUT (the buffer's input bi), so that OUT's rising edge comes earlier; once the buffer's output
* has risen (about one buffer delay after OUT crossed), the gating switch opens and the falling
* edge of OUT is left alone (the current is off while G is high, which lasts past OUT's falling
* edge by the same buffer delay). One edge moves, so the phase's centre moves by half the edge's
* move: a correction the symmetric duty DAC (kniq_dac, rising earlier and falling later by the
* same amount) cannot make. The duty loop then trims the phase's high time back, and the net
* effect is a shift of both edges by half the rising edge's move. EN low (or a zero magnitude)
* joins no current.
*
* Use in the analog top: one kniq_qdac on each of bi0, bi90, bi180, bi270 (equal loads), G on the
* phase output that node's buffer drives; one signed code q (Q_S, Q_D4..Q_D0). Q_S = 1 enables the
* pair B cells (bi90, bi270): pair B's centre moves earlier against pair A; Q_S = 0 enables the
* pair A cells (bi0, bi180) through a kit inverter: pair A earlier, i.e. pair B later.
*
* Topology (per bit k): a current device pmos_sram l=42n on the filtered VBPCP (gp) from VDD to
* leg k; a bit switch nmos_slvt (gate Dk AND EN, from a kit NAND2xp5 and INVxp33) from leg k to
* the bus; then, shared, the gating switch pmos_slvt (gate G) from the bus to OUT. nmos switches
* pass the current well while OUT is low, which is when it is wanted. The enable acts at the bit
* switches, not on the bus: with a shared enable switch on the bus (the first cut) the enabled
* pair's inputs carried the bus's capacitance during their rising edges and the other pair's did
* not, so the pairs were 2 ps apart at code 0 and the centre jumped by 1.7 ps (6 LSB) from q = -1
* to +1 (benches/dac.py, tt_0.70V_25C, transistors).
*
* Devices:
*   current devices: pmos_sram l=42n, nfin 1, 2, 4, 8, 17 (bits 0 to 4; as kniq_dac's source
*     legs, about 0.3 uA a fin at tt; 17 fins for the MSB as there). The first cut had twice
*     these fins: at q = +16 it moved PH90's rising edge by about 18 ps (bench quad, tt, seed 1,
*     transistors), 1.1 ps a code, too coarse for the quadrature row; halved: 0.47 ps of rising
*     edge, 0.23 ps of centre, a code (figures below).
*   switches: nmos_slvt l=20n nfin 1, 1, 1, 2, 4 (bits); pmos_slvt l=20n nfin 2 (gating; its
*     gate is the only load on the phase output, 2 fins on each of the four phases).
*   enables: kit NAND2xp5 and INVxp33 a bit.
*   filter: 100k and 10 fF (as kniq_dac), scaled by r_scale and c_scale.
*
* Figures (benches/dac.py, tt_0.70V_25C, transistors, no mismatch, band 3 at 0.330 V, this
* version): q = +31 moves PH90's / PH270's rising edges by -14.5 / -13.4 ps, their falling edges
* by +1.1 / -0.3 ps, pair B's centre by -6.87 ps against pair A; q = -31 moves PH0's / PH180's
* rising edges by -14.7 / -14.0 ps, pair B's centre +7.37 ps: 0.23 ps of centre a code. ss and ff
* not run. Bench quad prints the moves of q = +-16 at each seed.
*
.subckt kniq_qdac EN D0 D1 D2 D3 D4 OUT G VBPCP VDD VSS
* bit enables: Dk AND EN (kit NAND2 and inverter), so that the bus joins OUT through the gating
* switch whatever EN is (the same load on every buffer input for every code)
xn0 VSS VDD D0 EN e0b NAND2xp5_ASAP7_75t_R
xi0 VSS VDD e0b e0 INVxp33_ASAP7_75t_R
xn1 VSS VDD D1 EN e1b NAND2xp5_ASAP7_75t_R
xi1 VSS VDD e1b e1 INVxp33_ASAP7_75t_R
xn2 VSS VDD D2 EN e2b NAND2xp5_ASAP7_75t_R
xi2 VSS VDD e2b e2 INVxp33_ASAP7_75t_R
xn3 VSS VDD D3 EN e3b NAND2xp5_ASAP7_75t_R
xi3 VSS VDD e3b e3 INVxp33_ASAP7_75t_R
xn4 VSS VDD D4 EN e4b NAND2xp5_ASAP7_75t_R
xi4 VSS VDD e4b e4 INVxp33_ASAP7_75t_R
* bias filter: the shared line feeds the current devices' gates through an RC low-pass
Rfp VBPCP gp {100k*r_scale}
Cfp gp VDD {10f*c_scale}
* bits: current device and bit switch
Ncur0 leg0 gp VDD VDD pmos_sram l=42n nfin=1
Nbit0 bus e0 leg0 VSS nmos_slvt l=20n nfin=1
Ncur1 leg1 gp VDD VDD pmos_sram l=42n nfin=2
Nbit1 bus e1 leg1 VSS nmos_slvt l=20n nfin=1
Ncur2 leg2 gp VDD VDD pmos_sram l=42n nfin=4
Nbit2 bus e2 leg2 VSS nmos_slvt l=20n nfin=1
Ncur3 leg3 gp VDD VDD pmos_sram l=42n nfin=8
Nbit3 bus e3 leg3 VSS nmos_slvt l=20n nfin=2
Ncur4 leg4 gp VDD VDD pmos_sram l=42n nfin=17
Nbit4 bus e4 leg4 VSS nmos_slvt l=20n nfin=4
* gating switch: the bus joins OUT while the phase output G is low
Ngate OUT G bus VDD pmos_slvt l=20n nfin=2
* wire load on every local net and on the output
Cw_gp gp VSS {c_wire*wire_k}
Cw_leg0 leg0 VSS {c_wire*wire_k}
Cw_leg1 leg1 VSS {c_wire*wire_k}
Cw_leg2 leg2 VSS {c_wire*wire_k}
Cw_leg3 leg3 VSS {c_wire*wire_k}
Cw_leg4 leg4 VSS {c_wire*wire_k}
Cw_bus bus VSS {c_wire*wire_k}
Cw_e0b e0b VSS {c_wire*wire_k}
Cw_e1b e1b VSS {c_wire*wire_k}
Cw_e2b e2b VSS {c_wire*wire_k}
Cw_e3b e3b VSS {c_wire*wire_k}
Cw_e4b e4b VSS {c_wire*wire_k}
Cw_e0 e0 VSS {c_wire*wire_k}
Cw_e1 e1 VSS {c_wire*wire_k}
Cw_e2 e2 VSS {c_wire*wire_k}
Cw_e3 e3 VSS {c_wire*wire_k}
Cw_e4 e4 VSS {c_wire*wire_k}
Cw_out OUT VSS {c_wire*wire_k}
.ends kniq_qdac
