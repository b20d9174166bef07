* KNIQ wire-load factor: every estimated wire load doubled, in place of a layout
* (the specification asks how every margin moves when wire loads double).
* Chosen by `signoff run signoff/kniq.toml -D wire=2` (make wire2x).
.param wire_k=2
