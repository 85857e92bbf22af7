* duclna power bench: supply current from power-up, and each branch
* ---------------------------------------------------------------------------
* power.sp  supply and branch currents
* ---------------------------------------------------------------------------
.param code=4 kload=0.6 tup=100n start=0 vs_peak=0 tone_start=0
.include benches/fixture.inc
.include benches/source.inc

.control
set num_threads=1
.include benches/trim_select.inc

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

* branches, from the operating point
op
let i_pair_p = @n.xdut.xpair.xm1p1.nsg13_lv_nmos[ids] * 4000
let i_pair_n = @n.xdut.xpair.xm1n1.nsg13_lv_nmos[ids] * 4000
let i_buffer_p = @n.xdut.xbuf.xm4p.nsg13_lv_nmos[ids] * 1000
let i_buffer_n = @n.xdut.xbuf.xm4n.nsg13_lv_nmos[ids] * 1000
let i_op = -i(Vdd) * 1000
let i_bias = i_op - i_pair_p - i_pair_n - i_buffer_p - i_buffer_n
let op_error = 100 * (i_op - $supply_ma) / $supply_ma
echo "trim_code = $&trim_code"
echo "i_supply_ma = $supply_ma"
echo "i_pair_p_ma = $&i_pair_p"
echo "i_pair_n_ma = $&i_pair_n"
echo "i_buffer_p_ma = $&i_buffer_p"
echo "i_buffer_n_ma = $&i_buffer_n"
echo "i_bias_ma = $&i_bias"
echo "op_error_pct = $&op_error"
echo "p_total_mw = $power_mw"
.endc
.end
