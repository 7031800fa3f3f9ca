* ramvsum4q form 2 study: input 1 dB compression at states 8, 23, 38 and 53
.include form2_circuit.sp
vs src 0 dc 0 ac 1 sin(0 0 2.3e+09 0 0 0)

.control
set num_threads=1
option noinit

* s8
set state = s8
alter vwi0 dc = 0
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 1
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 0
alter vsign_q dc = 0
setplot const
let pins = -30 + 2*vector(19)
let gains = 0*pins
let k = 0
let stop = 19
while k < 19
let p = const.pins[k]
let amp = sqrt(8*50*1e-3*10^(p/10))
alter @vs[sin] = [ 0 $&amp 2.3e+09 0 0 0 ]
* 20 cycles to settle, then 16 whole cycles at 64 points each
tran 6.79348e-12 1.6087e-08 8.69565e-09 6.79348e-12
linearize v(rfout)
let w = v(rfout)[0,1023]
let tw = time[0,1023]
let c = mean(w*cos(2*pi*2.3e+09*tw))
let s = mean(w*sin(2*pi*2.3e+09*tw))
let g = 10*log10((2*sqrt(c^2+s^2))^2/(2*50)/1e-3) - p
let const.gains[const.k] = g
echo form2_sweep $state pin_dbm $&p gain_db $&g
setplot const
destroy all
let k = k + 1
if k > 3
if gains[0] - gains[k-1] > 1.5
let stop = k
let k = 100
end
end
end
* small-signal gain from the two lowest levels, crossing interpolated between its neighbours
let small = (gains[0] + gains[1])/2
let flat = abs(gains[0] - gains[1])
let j = 2
let found = 0
while j < stop
if found = 0
if small - gains[j] >= 1
let c0 = small - gains[j-1]
let c1 = small - gains[j]
let p1db = pins[j-1] + (1 - c0)/(c1 - c0)*(pins[j] - pins[j-1])
let found = 1
end
end
let j = j + 1
end
if found = 1
echo form2_p1db $state p1db_in_dbm $&p1db small_signal_db $&small lowest_two_differ_db $&flat
else
echo form2_p1db $state failed: no 1 dB crossing
end

* s23
set state = s23
alter vwi0 dc = 1
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 0
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 1
alter vsign_q dc = 0
setplot const
let pins = -30 + 2*vector(19)
let gains = 0*pins
let k = 0
let stop = 19
while k < 19
let p = const.pins[k]
let amp = sqrt(8*50*1e-3*10^(p/10))
alter @vs[sin] = [ 0 $&amp 2.3e+09 0 0 0 ]
* 20 cycles to settle, then 16 whole cycles at 64 points each
tran 6.79348e-12 1.6087e-08 8.69565e-09 6.79348e-12
linearize v(rfout)
let w = v(rfout)[0,1023]
let tw = time[0,1023]
let c = mean(w*cos(2*pi*2.3e+09*tw))
let s = mean(w*sin(2*pi*2.3e+09*tw))
let g = 10*log10((2*sqrt(c^2+s^2))^2/(2*50)/1e-3) - p
let const.gains[const.k] = g
echo form2_sweep $state pin_dbm $&p gain_db $&g
setplot const
destroy all
let k = k + 1
if k > 3
if gains[0] - gains[k-1] > 1.5
let stop = k
let k = 100
end
end
end
* small-signal gain from the two lowest levels, crossing interpolated between its neighbours
let small = (gains[0] + gains[1])/2
let flat = abs(gains[0] - gains[1])
let j = 2
let found = 0
while j < stop
if found = 0
if small - gains[j] >= 1
let c0 = small - gains[j-1]
let c1 = small - gains[j]
let p1db = pins[j-1] + (1 - c0)/(c1 - c0)*(pins[j] - pins[j-1])
let found = 1
end
end
let j = j + 1
end
if found = 1
echo form2_p1db $state p1db_in_dbm $&p1db small_signal_db $&small lowest_two_differ_db $&flat
else
echo form2_p1db $state failed: no 1 dB crossing
end

* s38
set state = s38
alter vwi0 dc = 0
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 1
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 1
alter vsign_q dc = 1
setplot const
let pins = -30 + 2*vector(19)
let gains = 0*pins
let k = 0
let stop = 19
while k < 19
let p = const.pins[k]
let amp = sqrt(8*50*1e-3*10^(p/10))
alter @vs[sin] = [ 0 $&amp 2.3e+09 0 0 0 ]
* 20 cycles to settle, then 16 whole cycles at 64 points each
tran 6.79348e-12 1.6087e-08 8.69565e-09 6.79348e-12
linearize v(rfout)
let w = v(rfout)[0,1023]
let tw = time[0,1023]
let c = mean(w*cos(2*pi*2.3e+09*tw))
let s = mean(w*sin(2*pi*2.3e+09*tw))
let g = 10*log10((2*sqrt(c^2+s^2))^2/(2*50)/1e-3) - p
let const.gains[const.k] = g
echo form2_sweep $state pin_dbm $&p gain_db $&g
setplot const
destroy all
let k = k + 1
if k > 3
if gains[0] - gains[k-1] > 1.5
let stop = k
let k = 100
end
end
end
* small-signal gain from the two lowest levels, crossing interpolated between its neighbours
let small = (gains[0] + gains[1])/2
let flat = abs(gains[0] - gains[1])
let j = 2
let found = 0
while j < stop
if found = 0
if small - gains[j] >= 1
let c0 = small - gains[j-1]
let c1 = small - gains[j]
let p1db = pins[j-1] + (1 - c0)/(c1 - c0)*(pins[j] - pins[j-1])
let found = 1
end
end
let j = j + 1
end
if found = 1
echo form2_p1db $state p1db_in_dbm $&p1db small_signal_db $&small lowest_two_differ_db $&flat
else
echo form2_p1db $state failed: no 1 dB crossing
end

* s53
set state = s53
alter vwi0 dc = 1
alter vwi1 dc = 0
alter vwi2 dc = 0
alter vwi3 dc = 1
alter vwi4 dc = 1
alter vwq0 dc = 0
alter vwq1 dc = 1
alter vwq2 dc = 0
alter vwq3 dc = 0
alter vwq4 dc = 1
alter vsign_i dc = 0
alter vsign_q dc = 1
setplot const
let pins = -30 + 2*vector(19)
let gains = 0*pins
let k = 0
let stop = 19
while k < 19
let p = const.pins[k]
let amp = sqrt(8*50*1e-3*10^(p/10))
alter @vs[sin] = [ 0 $&amp 2.3e+09 0 0 0 ]
* 20 cycles to settle, then 16 whole cycles at 64 points each
tran 6.79348e-12 1.6087e-08 8.69565e-09 6.79348e-12
linearize v(rfout)
let w = v(rfout)[0,1023]
let tw = time[0,1023]
let c = mean(w*cos(2*pi*2.3e+09*tw))
let s = mean(w*sin(2*pi*2.3e+09*tw))
let g = 10*log10((2*sqrt(c^2+s^2))^2/(2*50)/1e-3) - p
let const.gains[const.k] = g
echo form2_sweep $state pin_dbm $&p gain_db $&g
setplot const
destroy all
let k = k + 1
if k > 3
if gains[0] - gains[k-1] > 1.5
let stop = k
let k = 100
end
end
end
* small-signal gain from the two lowest levels, crossing interpolated between its neighbours
let small = (gains[0] + gains[1])/2
let flat = abs(gains[0] - gains[1])
let j = 2
let found = 0
while j < stop
if found = 0
if small - gains[j] >= 1
let c0 = small - gains[j-1]
let c1 = small - gains[j]
let p1db = pins[j-1] + (1 - c0)/(c1 - c0)*(pins[j] - pins[j-1])
let found = 1
end
end
let j = j + 1
end
if found = 1
echo form2_p1db $state p1db_in_dbm $&p1db small_signal_db $&small lowest_two_differ_db $&flat
else
echo form2_p1db $state failed: no 1 dB crossing
end
.endc
.end
