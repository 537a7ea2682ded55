sasbiq DDCC loop stability
.include "$ROOT/cells/sasbiq_ddcc.spice"

.param ib=80e-6

* supply, mid-rail and input
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}
Rmid mid vcm 50
Vin in 0 {vdd/2}
Rin in y1 1k

* bias pin
Ibias bias vss DC {ib}
Rbias bias vss 10meg

* DDCC with Y2 and Y3 at vcm and Z+ held at the band-pass level
XDUT vdd vss y1 vcm vcm x xs zp zn bias sasbiq_ddcc
Vzp zp 0 {vdd/2-0.1}
Vzn zn vcm 0

* R1 in three long segments, 1.6 kOhm at tt
XR1A x vcm vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR1B x vcm vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR1C x vcm vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* hp loads
Cnext x vss 0.25p
* The drawn core drops its cells' wire estimates, so the hp wiring estimate stays here.
Cwire x vss 0.3p

* Tian probe between x and xs
Vprobe xs x DC 0 AC 0
Iprobe 0 x DC 0 AC 0

.control
set num_threads=1
set filetype=binary
let worst = 1000
let crossed = 1
foreach ibias 20 80 160
  alter Ibias dc = $ibias*1e-6

  * voltage injection
  alter Vprobe acmag = 1
  alter Iprobe acmag = 0
  ac dec 40 10k 20g
  set vplot = $curplot

  * current injection
  alter Vprobe acmag = 0
  alter Iprobe acmag = 1
  ac dec 40 10k 20g
  set iplot = $curplot

  * return ratio from the two runs
  let tv = -{$vplot}.v(x)/{$vplot}.v(xs)
  let ir = i(Vprobe)
  let ti = -(1 + ir)/ir
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  write stab_{$ibias}.raw tloop

  * first fall through unity, interpolated on log scales
  let tmag = mag(tloop)
  let tph = cph(tloop)*180/pi
  let npts = length(tmag)
  let hit = 0
  if tmag[0] > 1
    let k = 1
    while k < npts
      if hit = 0
        if tmag[k] < 1
          let hit = k
        end
      end
      let k = k + 1
    end
  end
  if hit > 0
    let flo = real(frequency[hit-1])
    let fhi = real(frequency[hit])
    let w = log(tmag[hit-1])/(log(tmag[hit-1]) - log(tmag[hit]))
    let ugf = exp(log(flo) + w*(log(fhi) - log(flo)))/1e6
    let pm = 180 + tph[hit-1] + w*(tph[hit] - tph[hit-1])
    let tdc = db(tmag[0])
    echo "pm{$ibias}_deg = $&pm"
    echo "ugf{$ibias}_mhz = $&ugf"
    echo "tdc{$ibias}_db = $&tdc"
    if pm < worst
      let worst = pm
    end
  else
    echo "no unity crossing of the loop gain at IB1 = $ibias uA"
    let crossed = 0
  end

  destroy $vplot
  destroy $iplot
end

if crossed = 1
  echo "pm_deg = $&worst"
end
.endc

.end
