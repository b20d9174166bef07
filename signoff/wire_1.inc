* KNIQ wire-load factor: estimated wire loads as given ({c_wire} on every local net).
* Chosen by [vars] wire = "1" in signoff/kniq.toml; signoff/wire_2.inc doubles them.
.param wire_k=1
