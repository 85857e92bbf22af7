* duclna power bench: supply current from power-up, and each branch
* ---------------------------------------------------------------------------
* power.sp  supply and branch currents
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=100n start=0 vs_peak=0 tone_start=0
.include benches/fixture.inc
.include benches/source.inc

* stand-ins: branch currents, read outside the amplifier
* A source inductor held at the voltage of sp (sn) by a unit-gain controlled
* source carries the pair half's current; one sink finger held at the sink's
* gate and drain voltages carries one of a buffer branch's sink_fingers parts.
* Their sizes are here alone: they follow XLsp and XLsn (cells/duclna.spice)
* and M4 (cells/sf_buffer.spice).
* ---- stand-in geometry ----
XLs_p    ls_p  0 source_inductor l=0.75n                                 ; as XLsp
XLs_n    ls_n  0 source_inductor l=0.75n                                 ; as XLsn
Xsink_p  sk_p  sk_g 0 0 sg13_lv_nmos w=2.5u l=0.2u ng=1                 ; one of M4p's fingers (w=100u l=0.2u ng=40)
Xsink_n  sk_n  sk_g 0 0 sg13_lv_nmos w=2.5u l=0.2u ng=1                 ; one of M4n's fingers
* M4's finger count, for the control section
.csparam sink_fingers=40
* ---- end of stand-in geometry ----
Els_p    ls_pf 0 xdut.sp 0 1
Els_n    ls_nf 0 xdut.sn 0 1
Vls_p    ls_pf ls_p DC 0
Vls_n    ls_nf ls_n DC 0
Esink_g  sk_g  0 xdut.ibsf 0 1
Esink_p  sk_pf 0 mixp 0 1
Esink_n  sk_nf 0 mixn 0 1
Vsink_p  sk_pf sk_p DC 0
Vsink_n  sk_nf sk_n DC 0

.control
set num_threads=1
.include benches/trim_select.inc

* branches, from the operating point
* The operating point runs before the transient: run after it, it has
* settled on a false solution at slow_cold.
op
* Pair and buffer currents on the stand-ins: drawn blocks' devices are renumbered,
* so no device under xdut is probed.
let i_pair_p = i(Vls_p) * 1000
let i_pair_n = i(Vls_n) * 1000
let i_buffer_p = i(Vsink_p) * sink_fingers * 1000
let i_buffer_n = i(Vsink_n) * sink_fingers * 1000
let i_op = -i(Vdd) * 1000
let i_bias = i_op - i_pair_p - i_pair_n - i_buffer_p - i_buffer_n
set op_ma = $&i_op
set pair_p_text = $&i_pair_p
set pair_n_text = $&i_pair_n
set buffer_p_text = $&i_buffer_p
set buffer_n_text = $&i_buffer_n
set bias_text = $&i_bias

* idle current, averaged over the last 300 ns of a 3 us power-up
save v(vdd) i(Vdd)
tran 1n 3u 2.6u
linearize v(vdd) i(Vdd)
let first = (2.7u - time[0]) / 1n
let last = length(time) - 1
let supply = -i(Vdd)
let i_supply = mean(supply[first, last]) * 1000
let p_total = mean(v(vdd)[first, last] * supply[first, last]) * 1000
set supply_ma = $&i_supply
set power_mw = $&p_total

let op_error = 100 * ($op_ma - $supply_ma) / $supply_ma
echo "trim_code = $&trim_code"
echo "i_supply_ma = $supply_ma"
echo "i_pair_p_ma = $pair_p_text"
echo "i_pair_n_ma = $pair_n_text"
echo "i_buffer_p_ma = $buffer_p_text"
echo "i_buffer_n_ma = $buffer_n_text"
echo "i_bias_ma = $bias_text"
echo "op_error_pct = $&op_error"
echo "p_total_mw = $power_mw"
.endc
.end
