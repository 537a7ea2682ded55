RC low-pass for the noise measurement
* Two series resistors into one capacitor, so the output noise integrates to
* kT/C and each resistor's share is its fraction of the total resistance.
.include params.spice

vin vin 0 dc 0 ac 1
r1 vin a {r1}
r2 a out {r2}
c1 out 0 {c}

.noise v(out) vin dec {points} 1k 100meg 1

.control
set num_threads=1
run
setplot noise1
write out.raw all
.endc
.end
