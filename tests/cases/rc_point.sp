echo "OBTRA_POINT {id}"
alter r1 {r}
tran 1p 15n
meas tran tpd trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
