* ---------------------------------------------------------------------------
* lna_core.spice  drawn core: input pair, cascodes and trim bank
* ---------------------------------------------------------------------------
.subckt lna_core gp gn sp sn outp outn vcas vcas_hg vcas_lg t0 t1 t2 vmid replica rgate vdd vss
* The cascode nodes dp and dn and the trim switches' nodes x0a-x2b are nets of
* the core, so that the headroom and compression benches find them under the
* same names in the extracted netlist.
Xpair gp gn sp sn dp dn outp outn vcas vcas_hg vcas_lg replica rgate vdd vss lna_pair
Xtrim outp outn t0 t1 t2 x0a x0b x1a x1b x2a x2b vmid vss trim_bank
.ends lna_core
