* point {point_id}: {temp_c} C, supply swept {v_start}..{v_stop} V in {v_step} V steps
echo "OBTRA_POINT {point_id}"
option temp={temp_c}
dc vdd {v_start} {v_stop} {v_step}
print {currents}
destroy all
