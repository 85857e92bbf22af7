* ---------------------------------------------------------------------------
* lna_core.spice  drawn core: input pair, cascodes and trim bank
* ---------------------------------------------------------------------------
.subckt lna_core gp gn sp sn outp outn vcas t0 t1 t2 vss
Xpair gp gn sp sn outp outn vcas vss lna_pair
Xtrim outp outn t0 t1 t2 vss trim_bank
.ends lna_core
