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

* branches, from the operating point
* The operating point runs before the transient: run after it, it has
* settled on a false solution at slow_cold.
op
* The pair's currents are read in the source inductors' windings, outside the
* drawn core, whose extracted devices are renumbered.
let i_pair_p = @r.xdut.xlsp.r_s[i] * 1000
let i_pair_n = @r.xdut.xlsn.r_s[i] * 1000
let i_buffer_p = @n.xdut.xbuf.xm4p.nsg13_lv_nmos[ids] * 1000
let i_buffer_n = @n.xdut.xbuf.xm4n.nsg13_lv_nmos[ids] * 1000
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
