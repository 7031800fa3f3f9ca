RC noise with the KLU solver
vin a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.options klu

.control
set num_threads=1
noise v(b) vin lin 1 1e5 1e5
setplot noise1
print onoise_spectrum
.endc
.end
