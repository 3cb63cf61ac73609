* point {point_id}: {temp_c} C, {vdd} V. A coarse run (default chgtol: at 1e-18 the enable edge
* did not converge at -40 C; reltol {coarse_reltol}) finds the period between rises 2 and 3 (window
* {t_coarse} s, {coarse_periods} guessed periods, at step {t_max_coarse} s); the measured run then
* keeps the maximum step at period/{steps_per_period} at reltol {reltol} and averages {cycles} cycles
* after the first (rises 2..{rise_last}).
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vdd dc={vdd}
alter @ven[pwl] = [ 0 0 1n 0 11n {vdd} ]
op
let i_leak = -i(vdd)
print i_leak
option chgtol=1e-14 reltol={coarse_reltol}
tran 1n {t_coarse} 0 {t_max_coarse}
meas tran c_a when v(buf)={v_mid} rise=2
meas tran c_b when v(buf)={v_mid} rise=3
let obtra_tm = (c_b - c_a) / {steps_per_period}
let obtra_ts = c_a + ({cycles} + 3) * (c_b - c_a)
set obtra_tmx = "$&obtra_tm"
set obtra_tsx = "$&obtra_ts"
destroy all
option chgtol={chgtol} reltol={reltol}
tran 1n $obtra_tsx 0 $obtra_tmx
meas tran t_a when v(buf)={v_mid} rise=2
meas tran t_m when v(buf)={v_mid} rise={rise_mid}
meas tran t_b when v(buf)={v_mid} rise={rise_last}
meas tran v_hi max v(buf) from=$&t_a to=$&t_b
meas tran v_lo min v(buf) from=$&t_a to=$&t_b
meas tran i_osc avg i(vdd) from=$&t_a to=$&t_b
destroy all
