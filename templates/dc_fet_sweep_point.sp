* point {point_id}: {temp_c} C, Vsb {vsb} V; Vgs swept inside Vds
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vb dc={vb}
dc vg {vg_start} {vg_stop} {vg_step} vd {vd_start} {vd_stop} {vd_step}
print i(vs) i(vd) i(vb)
destroy all
