* point {point_id}: {temp_c} C, Vgs {vgs} V, Vds {vds} V, Vsb {vsb} V (magnitudes)
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vg dc={vg}
alter vd dc={vd}
alter vb dc={vb}
op
let i_s = i(vs)
let i_d = i(vd)
let i_b = i(vb)
print i_s i_d i_b
destroy all
