6 dB pi pad of res_high_po between noiseless 50 ohm ports
.include header.spice

* each arm is 150 ohm; four in parallel make the 37.5 ohm series arm
vin emf 0 dc 0 ac 1
rs emf in 50 noisy=0
xshunt1 in 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.37
xseries1 in out 0 sky130_fd_pr__res_high_po w=5.73 l=1.37
xseries2 in out 0 sky130_fd_pr__res_high_po w=5.73 l=1.37
xseries3 in out 0 sky130_fd_pr__res_high_po w=5.73 l=1.37
xseries4 in out 0 sky130_fd_pr__res_high_po w=5.73 l=1.37
xshunt2 out 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.37
rl out 0 50 noisy=0

* the pad sits at T0 = 290 K, after the header's own .temp
.temp 16.85

.control
set num_threads=1
ac lin 1 2.3e9 2.3e9
let gain = mag(v(out))
let s21_db = db(2*v(out))
let s11_db = db((v(in)/(v(emf)-v(in))*50-50)/(v(in)/(v(emf)-v(in))*50+50))
print gain
print s21_db
print s11_db
noise v(out) vin lin 1 2.3e9 2.3e9
setplot noise1
let onoise = onoise_spectrum
print onoise
.endc
.end
