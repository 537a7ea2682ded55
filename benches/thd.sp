sasbiq distortion of lp, bp and hp
.param ib1=80e-6 ib2=40e-6 amp=0.2 freq=1e6

* at least 4 us of settling, then eight periods, so the second half always holds three whole periods
.param settling={max(ceil(4e-6*freq), 1)} tstop={(settling + 8)/freq} tstep={1/(freq*400)}
vdd vdd 0 {vdd}
vsig src mid dc 0 sin(0 {amp/2} {freq})
.include "$ROOT/benches/fixture.spice"
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
save v(lp) v(bp) v(hp) v(vin)
run
write thd.raw v(lp) v(bp) v(hp) v(vin)
.endc
.end
