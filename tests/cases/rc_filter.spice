RC low-pass for the reader tests
vin a 0 dc 0 ac 1 sin(0 1 1e6)
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
ac lin 5 1e5 1e6
wrdata rc_ac.txt v(a) v(b)
set wr_vecnames
set wr_singlescale
wrdata rc_ac_named.txt v(b)
unset wr_vecnames
unset wr_singlescale
tran 10n 15u 0 10n
wrdata rc_tran.txt v(a) v(b)
meas tran crossing when v(b)=0.1 rise=1
meas tran late when v(b)=5
let corner = 1/(2*pi*1k*1n)
print corner
.endc
.end
