KNIQ det_pp comparator noise deck: kniq_cmp's input-referred noise density as its integration starts
* The comparator in evaluation (CK held high: head switch on, reset devices off) at the instant its
* integration starts: the input pair's drains drn_p and drn_n held at VSS, as the reset leaves them,
* by zero-volt sources (benches/det_pp.py --part cmpnoise writes kniq_cmp_eval, a copy of kniq_cmp
* with drn_p and drn_n as ports, into the run's folder). Both inputs at the detector's output common
* mode vcm, the AC input on INP. `.noise` from the input to the difference of the two drains'
* currents (through 1 kohm transresistances) gives the input-referred density of the input pair and
* head switch as they integrate. ngspice's devices are silent in transient, so this density over a
* noise bandwidth of 1 / (2 t_int) (an integrator over the comparator's integration time, bench
* det_pp --part cmp) is an estimate of the comparator's noise, not a simulated one; the latch's own
* noise during regeneration, divided by the integrated gain, is left out.
* Output: cmp_noise.dat (frequency, input-referred and output density).

.param vcm=0.27 r_tr=1k

* ---- supplies and inputs: CK held high; INN at vcm, the AC source on INP ----
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin dp cm dc 0 ac 1
Vinn dn cm 0
Vck ck 0 {vdd}

* ---- the comparator, its input pair's drains held at VSS ----
xdut dp dn ck q vdd 0 hp hn kniq_cmp_eval
Vhp hp 0 0
Vhn hn 0 0
Hp op 0 Vhp {r_tr}
Hn on 0 Vhn {r_tr}

* ---- load ----
xql 0 vdd q ql INVx1_ASAP7_75t_R

.control
set noaskquit
op
print i(vhp) i(vhn)
noise v(op, on) vin dec 10 1meg 100g
setplot noise1
wrdata cmp_noise.dat inoise_spectrum onoise_spectrum
quit
.endc
.end
