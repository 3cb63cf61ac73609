* point {point_id}: {temp_c} C, {vdd} V. Leakage with the enable low (operating point), then the
* ring running: period over four cycles after two, the mean supply current over them, and the
* probe's swing and the period's halves (cycles 2..4 and 4..6) to show the ring has settled.
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vdd dc={vdd}
alter @ven[pwl] = [ 0 0 100p 0 110p {vdd} ]
op
let i_leak = -i(vdd)
print i_leak
tran {t_step} {t_stop} 0 {t_max}
meas tran t_a when v({probe})={v_mid} rise=2
meas tran t_m when v({probe})={v_mid} rise=4
meas tran t_b when v({probe})={v_mid} rise=6
meas tran v_hi max v({probe}) from=$&t_a to=$&t_b
meas tran v_lo min v({probe}) from=$&t_a to=$&t_b
meas tran i_osc avg i(vdd) from=$&t_a to=$&t_b
destroy all
