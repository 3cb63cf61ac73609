* point {point_id}: {temp_c} C, {vdd} V. Leakage with the enable low (operating point); a coarse
* run (maximum step {c_step} s, a guessed stage delay / 2, over {c_stop} s, {c_periods} guessed
* periods) finds the period; the measured run then keeps the maximum step at the measured stage
* delay / {steps_per_delay} over {m_periods} measured periods: period over four cycles after two, the mean
* supply current over them, and the probe's swing and the period's halves (cycles 2..4 and 4..6)
* to show the ring has settled.
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vdd dc={vdd}
alter @ven[pwl] = [ 0 0 100p 0 110p {vdd} ]
op
let i_leak = -i(vdd)
print i_leak
tran {c_step} {c_stop} 0 {c_step}
meas tran c_a when v({probe})={v_mid} rise=2
meas tran c_b when v({probe})={v_mid} rise=3
let obtra_tm = (c_b - c_a) / (2 * {loop_stages} * {steps_per_delay})
let obtra_ts = {m_periods} * (c_b - c_a)
set obtra_tmx = "$&obtra_tm"
set obtra_tsx = "$&obtra_ts"
destroy all
tran $obtra_tmx $obtra_tsx 0 $obtra_tmx
meas tran t_a when v({probe})={v_mid} rise=2
meas tran t_m when v({probe})={v_mid} rise=4
meas tran t_b when v({probe})={v_mid} rise=6
meas tran v_hi max v({probe}) from=$&t_a to=$&t_b
meas tran v_lo min v({probe}) from=$&t_a to=$&t_b
meas tran i_osc avg i(vdd) from=$&t_a to=$&t_b
destroy all
