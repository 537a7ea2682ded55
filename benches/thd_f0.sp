sasbiq distortion at the band-pass f0, 100 and 200 mVpp
.param ib1=80e-6 ib2=40e-6 amp=0.1 freq=10e6
vdd vdd 0 {vdd}
vsig src mid dc 0 ac 1 sin(0 {amp/2} {freq})
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
save v(lp) v(bp) v(hp) v(vin)

* f0 where the band-pass phase first falls through zero
ac dec 100 1meg 100meg
write thd_f0_ac.raw v(bp) v(vin)
let phase = cph(v(bp) / v(vin))
let freq = real(frequency)
let k = 0
let found = 0
repeat 200
  if found = 0
    if (phase[k] ge 0) and (phase[k+1] lt 0)
      let low = log10(freq[k])
      let high = log10(freq[k+1])
      let f0 = 10 ^ (low + phase[k] * (high - low) / (phase[k] - phase[k+1]))
      let found = 1
    end
  end
  let k = k + 1
end

* Without f0 no transient is written, so the measurement fails.
if found = 0
  echo "thd_f0: no band-pass f0"
else
  set f0 = "$&f0"
  echo "thd_f0: f0 = $f0 Hz"

  * settling and measured periods, which the reader checks against the record length
  let settling = 5
  let periods = 4
  let stop = (settling + periods) / f0
  let step = 1 / (100 * f0)
  set stop = "$&stop"
  set step = "$&step"
  foreach millivolts 100 200
    destroy all
    alterparam amp = {$millivolts*1e-3}
    alterparam freq = $f0
    reset
    tran $step $stop 0 $step
    write thd_f0_{$millivolts}.raw v(lp) v(bp) v(hp) v(vin)
  end
end
.endc
.end
