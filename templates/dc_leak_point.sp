* point {point_id}: inputs {state}, {temp_c} C, {vdd} V
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
alter vdd dc={vdd}
alter vin0 dc={v0}
alter vin1 dc={v1}
alter vin2 dc={v2}
alter vin3 dc={v3}
op
let i_leak = -i(vdd)
print i_leak
destroy all
