* ---------------------------------------------------------------------------
* lna_core.spice  drawn core: input pair, cascodes and trim bank
* ---------------------------------------------------------------------------
.subckt lna_core gp gn sp sn outp outn vcas t0 t1 t2 vdd vss
* The cascode nodes dp and dn are nets of the core, so that the headroom bench
* finds them under the same names in the extracted netlist.
Xpair gp gn sp sn dp dn outp outn vcas vss lna_pair
Xtrim outp outn t0 t1 t2 vdd vss trim_bank
.ends lna_core
