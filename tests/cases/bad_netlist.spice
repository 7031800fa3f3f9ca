RC with an unknown subcircuit
vin a 0 dc 1
r1 a b 1k
xload b 0 nosuch

.control
set num_threads=1
op
print v(b)
.endc
.end
