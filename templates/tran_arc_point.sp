* point {point_id}: input transition {slew_lib} (library units), load {load_lib}, {temp_c} C, {vdd} V
* Each edge's window runs from its input ramp to the next edge (rise) or to t_stop (fall); the
* supply charge over it (e_*) and the settled supply current over its last quarter (iq_*, the
* leakage of the new state) give the edge's internal energy. An average, not the current at one
* time: a single sample carried +-0.6 uA of step-to-step ringing (hd xor2_1 at 0.5 fF). Where the
* output rises the supply also carries the load's charge, some 100 times the cell's own at large
* loads: there the energy takes the cell's own current (i_cell: supply less load, x_*, ix_*) and
* the load's charge as C x the output's swing over the window (vo*_*), which no time step changes.
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vdd dc={vdd}
alter cl {load}
alter @vin[pwl] = [ 0 0 {t_delay} 0 {t_rise_end} {vdd} {t_f_start} {vdd} {t_fall_end} 0 ]
* run a little past the last measure window
tran {t_step} {t_end} 0 {t_max}
meas tran dly_r trig v(in) val={v_in_r} rise=1 targ v(out) val={v_out_r} {edge_r}=1
meas tran sl_r trig v(out) val={v_sl0_r} {edge_r}=1 targ v(out) val={v_sl1_r} {edge_r}=1
meas tran q_r integ i(vin) from={t_delay} to={t_r_end}
meas tran dly_f trig v(in) val={v_in_f} td={t_f_start} fall=1 targ v(out) val={v_out_f} td={t_f_start} {edge_f}=1
meas tran sl_f trig v(out) val={v_sl0_f} td={t_f_start} {edge_f}=1 targ v(out) val={v_sl1_f} td={t_f_start} {edge_f}=1
meas tran q_f integ i(vin) from={t_f_start} to={t_stop}
meas tran e_r integ i(vdd) from={t_delay} to={t_r_end}
meas tran iq_r avg i(vdd) from={t_rq} to={t_r_end}
meas tran e_f integ i(vdd) from={t_f_start} to={t_stop}
meas tran iq_f avg i(vdd) from={t_fq} to={t_stop}
let i_cell = i(vdd) + i(vl)
meas tran x_r integ i_cell from={t_delay} to={t_r_end}
meas tran ix_r avg i_cell from={t_rq} to={t_r_end}
meas tran x_f integ i_cell from={t_f_start} to={t_stop}
meas tran ix_f avg i_cell from={t_fq} to={t_stop}
meas tran vo0_r find v(out) at={t_delay}
meas tran vo1_r find v(out) at={t_r_end}
meas tran vo1_f find v(out) at={t_stop}
* free this point's vectors so a worker's memory does not grow with its point count
destroy all
