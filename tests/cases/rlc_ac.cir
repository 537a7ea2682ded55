Series RLC biquad for the ac measurement
* vin drives R, L and C in series. The band-pass output is across R, the
* low-pass across C and the high-pass across L. The swap parameter exchanges
* lp and hp, and glp and ghp scale them.
.include params.spice

vin vin 0 dc 0 ac 1
r1 vin a {r}
l1 a b {l}
c1 b 0 {c}

* outputs
elp lp lpx b 0 {glp*(1-swap)}
elpx lpx 0 a b {glp*swap}
ehp hp hpx a b {ghp*(1-swap)}
ehpx hpx 0 b 0 {ghp*swap}
ebp bp 0 vin a 1
evcm vcm 0 vin 0 0.01

.ac dec {points} {fstart} {fstop}

.control
set num_threads=1
set filetype=binary
run
write out.raw v(lp) v(bp) v(hp) v(vcm) v(vin)
.endc
.end
