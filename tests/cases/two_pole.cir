Two-pole loop with a series RLC copy for the stab measurement
* tloop is a0 / ((1 + s/w1) (1 + s/w2)), built from buffered RC sections.
.include params.spice

vin vin 0 dc 0 ac 1
e1 n1 0 vin 0 {a0}
ra n1 p1 1k
ca p1 0 {1/(6.283185307179586*f1*1e3)}
e2 n2 0 p1 0 1
rb n2 p2 1k
cb p2 0 {1/(6.283185307179586*f2*1e3)}

* band-pass copy
r1 vin a {r}
l1 a b {l}
c1 b 0 {c}
ebp bp 0 vin a 1

.ac dec {points} {fstart} {fstop}

.control
set num_threads=1
run
let tloop = v(p2) / v(vin)
write out.raw tloop v(bp) v(vin)
.endc
.end
