KNIQ det_pp comparator noise deck: kniq_cmp's input-referred noise density in evaluation
* The comparator with CK held high (evaluate: head switch on, reset devices off), both inputs at the
* detector's output common mode vcm through one copy each of the detector's output network (as in
* det_pp_cmp.sp), and `.noise` from the differential input to the latch's outputs lat_n - lat_p
* at the operating point where the latch balances (equal inputs, no mismatch). ngspice's devices
* are silent in transient, so this density, times a noise bandwidth of 1 / (2 t_int) for an
* integration time t_int before regeneration (benches/det_pp.py --part cmp takes it from the
* transient of det_pp_cmp.sp), is an estimate of the comparator's input-referred noise, not a
* simulated one. The network's resistors' own noise is in it (the detector's output impedance).
* Printed: the operating point's latch nodes (their balance) and the totals from 1 MHz to 100 GHz;
* the spectra go to det_pp_cmp_noise.dat.

.param vcm=0.27 r_node=41k c_node=30f r_flt=40k c_flt=40f

* ---- supplies and inputs: CK held high; the AC source on INP's side (INN's network from vcm) ----
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin sp cm dc 0 ac 1
Vck ck 0 {vdd}
* ---- the detector's output network, one copy each input ----
Rnp sp ip {r_node*r_scale}
Cnp ip 0 {c_node*c_scale}
Rfp ip dp {r_flt*r_scale}
Cfp dp 0 {c_flt*c_scale}
Rnn cm in {r_node*r_scale}
Cnn in 0 {c_node*c_scale}
Rfn in dn {r_flt*r_scale}
Cfn dn 0 {c_flt*c_scale}

* ---- the comparator ----
xdut dp dn ck q vdd 0 kniq_cmp

* ---- loads ----
xql 0 vdd q ql INVx1_ASAP7_75t_R
Cw_ip ip 0 {c_wire*wire_k}
Cw_in in 0 {c_wire*wire_k}

.control
set noaskquit
op
print v(xdut.lat_n) v(xdut.lat_p) v(xdut.drn_p) v(xdut.drn_n) v(xdut.head)
noise v(xdut.lat_n, xdut.lat_p) vin dec 20 1meg 100g
setplot noise1
wrdata det_pp_cmp_noise.dat inoise_spectrum onoise_spectrum
setplot noise2
print onoise_total inoise_total
quit
.endc
.end
