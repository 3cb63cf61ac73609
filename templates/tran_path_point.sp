* the one point: both input edges through the whole path
echo "OBTRA_POINT path"
tran {t_step} {t_stop} 0 {t_max}
meas tran tpd_r trig v({input}) val={v_mid} rise=1 targ v({output}) val={v_mid} cross=1
meas tran tpd_f trig v({input}) val={v_mid} fall=1 targ v({output}) val={v_mid} td={t_fall} cross=1
* the supply's charge over the whole cycle, both edges settled: the path's energy per input cycle
meas tran q_vdd integ i(vdd) from={t_delay} to={t_win}
