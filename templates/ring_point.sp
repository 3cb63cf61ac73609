* point {point_id}: {temp_c} C, {vdd} V. Leakage with the enable low (operating point), then the
* ring running: period over four cycles after two, and the mean supply current over them.
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vdd dc={vdd}
alter @ven[pwl] = [ 0 0 100p 0 110p {vdd} ]
op
let i_leak = -i(vdd)
print i_leak
tran {t_step} {t_stop} 0 {t_max}
meas tran t_a when v({probe})={v_mid} rise=2
meas tran t_b when v({probe})={v_mid} rise=6
meas tran i_osc avg i(vdd) from=$&t_a to=$&t_b
destroy all
