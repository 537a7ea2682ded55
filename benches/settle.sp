sasbiq recovery after power-up and after a burst at f0
.param ib1=80e-6 ib2=40e-6 powered=1 rise=20e-6 fburst=10e6 start=22e-6

* The transient's operating point takes the dc value, so powered is 0 for the
* ramps and 1 for the ac run.
vdd vdd 0 dc {vdd*powered} pwl(0 0 {rise} {vdd})

* ten cycles at fburst, 200 mVpp, as the difference of two delayed sines
vsig src tail dc 0 ac 1 sin(0 0.1 {fburst} {start})
vstop tail mid dc 0 sin(0 -0.1 {fburst} {start + 10/fburst})
.include "$ROOT/benches/fixture.spice"

.control
set num_threads=1
save v(bp) v(vin)

* the four bias ends and the default biases, where both or neither is the middle value
foreach tuning 20 160 80
  foreach damping 12.5 100 40
    let middle = ($tuning eq 80) + ($damping eq 40)
    if middle ne 1
      alterparam ib1 = {$tuning*1e-6}
      alterparam ib2 = {$damping*1e-6}
      alterparam powered = 1
      reset

      * The reader holds the burst to the ac gain at f0 and the end of the run to
      * the operating point that the ac run linearises, here from a one-point dc sweep.
      dc vsig 0 0 1
      write settle_{$tuning}_{$damping}_op.raw v(bp) v(vin)

      * f0 at this bias, where the band-pass phase first falls through zero
      ac dec 100 100k 100meg
      write settle_{$tuning}_{$damping}_ac.raw v(bp) v(vin)
      let phase = cph(v(bp) / v(vin))
      let freq = real(frequency)
      let k = 0
      let found = 0
      repeat 300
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

      * A bias without f0 writes no record, so the measurement fails on it.
      if found = 0
        echo "settle: no band-pass f0 at IB1 = $tuning uA, IB2 = $damping uA"
      else
        set f0 = "$&f0"
        echo "settle: f0 = $f0 Hz at IB1 = $tuning uA, IB2 = $damping uA"

        * slow and fast ramps, 2 us at full supply before the burst and 3 us of quiet after it
        foreach ramp slow fast

          * No plot is left over, so a transient that fails to start writes nothing.
          destroy all
          strcmp other $ramp slow
          if $other = 0
            let rising = 20e-6
          else
            let rising = 1e-6
          end
          let begin = rising + 2e-6
          let stop = begin + 10 / $f0 + 3e-6
          let step = 1 / (40 * $f0)
          alterparam rise = $&rising
          alterparam fburst = $f0
          alterparam start = $&begin
          alterparam powered = 0
          reset
          set stop = "$&stop"
          set step = "$&step"
          tran $step $stop 0 $step
          write settle_{$tuning}_{$damping}_{$ramp}.raw v(bp) v(vin)
        end
      end
      destroy all
    end
  end
end
.endc
.end
