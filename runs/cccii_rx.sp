sasbiq CCCII X resistance at 80 uA, as the cccii bench takes it

.param ib=80e-6

* supply, mid-rail and bias
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vmid mid 0 DC {vdd/2} PWL(0 0 1u {vdd/2})
Rmid mid vcm 50
Ibias bias 0 DC {ib} PWL(0 0 1u {ib})
Rbias bias 0 10meg

* Y drive, X and Z- held at vcm, Z+ at mid
Vy drive 0 DC {vdd/2} AC 0
Ry drive y 1k
Vx x vcm DC 0 AC 0
Vzp zp mid DC 0 AC 0
Vzn zn vcm DC 0 AC 0
Cwire_x vcm 0 0.2p
Cwire_zp zp 0 0.2p
Cwire_zn zn 0 0.2p

xdut vdd 0 y x zp zn bias sasbiq_cccii

.control
set num_threads=1

* Y level that zeroes the X current: a coarse sweep finds the 50 mV step
* that holds it and a 1 mV sweep about the first estimate refines it. Each
* point of the RC extraction needs gmin stepping, so the sweeps stay short.
set low = 0.5
set high = 1.5
set step = 0.05
set points = 20
foreach pass 1 2
  dc vy $low $high $step
  let ix = i(vx)
  let vys = v(drive)
  let k = 0
  let found = 0
  let level = 0
  repeat $points
    if found = 0
      if ix[k] * ix[k+1] <= 0
        let level = vys[k] - ix[k] * (vys[k+1] - vys[k]) / (ix[k+1] - ix[k])
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "no Y level zeroes the X current"
    quit 1
  end
  let bound = level - 5e-3
  set low = "$&bound"
  let bound = level + 5e-3
  set high = "$&bound"
  set step = 1e-3
  set points = 9
end
alter vy dc = $&level

* the operating point must be the one that a power-up transient settles to
save i(vdd) i(vx)
tran 2n 6u uic
let end = length(time) - 1
let idd_end = -i(vdd)[end]
set idd_tran = "$&idd_end"
if abs(i(vx)[end]) > 1e-6
  echo "X current did not settle"
  quit 1
end
save all
op
let drift = abs(-i(vdd) - $idd_tran) / $idd_tran
if drift > 0.01
  echo "operating point disagrees with the transient"
  quit 1
end

* Rx from Y to the X current at 100 kHz
alter vy ac = 1
ac dec 10 1e5 1e6
let rx_ohm = 1 / real(i(vx)[0] / v(y)[0])
echo "rx_ohm = $&rx_ohm"
.endc

.end
