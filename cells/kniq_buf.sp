* kniq_buf draft
.subckt kniq_buf IN OUT VDD VSS
Nn1 mid IN VSS VSS nmos_slvt l=20n nfin=2
Np1 mid IN VDD VDD pmos_slvt l=20n nfin=2
Nn2 OUT mid VSS VSS nmos_slvt l=20n nfin=10
Np2 OUT mid VDD VDD pmos_slvt l=20n nfin=12
Cmid mid VSS {c_wire*wire_k}
Cout OUT VSS {c_wire*wire_k}
.ends kniq_buf
