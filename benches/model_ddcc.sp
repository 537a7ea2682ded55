sasbiq model parameters of the DDCC
.param ib1=80e-6 ib2=40e-6

* each Y input on its own source at vcm
vy1 y1 vcm dc 0 ac 0
vy2 y2 vcm dc 0 ac 0
vy3 y3 vcm dc 0 ac 0

.include "$ROOT/benches/ddcc_fixture.spice"

* vcm held ideal, so that the X and Z- returns do not move the inputs
vhold vcm mid 0

* Z+ current as a voltage for .noise
hzp nzp 0 vzp 1

.control
set num_threads=1
set pi2 = 6.283185307
set failed = 0

* power-up, then the operating point it settles to
save i(vddd)
tran 2n 6u
let end = length(time) - 1
let idd_tran = -i(vddd)[end]
set idd_tran = "$&idd_tran"
op
let drift = abs(-i(vddd) - $idd_tran) / $idd_tran
if drift > 0.01
  echo "operating point disagrees with the power-up transient"
  set failed = 1
end

* each input to X, Z+ and Z-, the Z gains against the load current
save all
foreach input 1 2 3
  alter vy{$input} ac = 1
  ac dec 10 1e5 1e8
  let f_probe = real(frequency[20])
  if abs(f_probe - 1e7) > 1
    echo "probe point is not at 10 MHz"
    set failed = 1
  end
  let gain = v(x) / v(y{$input})
  let figure = real(gain[0])
  echo "gain_y{$input} = $&figure"
  let figure = ph(gain[20] / gain[0])
  echo "phase_y{$input} = $&figure"
  let figure = imag(-i(vy{$input})[20]) / ($pi2 * 1e7)
  echo "cy{$input}_f = $&figure"
  if $input = 1
    let zp = i(vzp) / i(vix)
    let zn = -i(vzn) / i(vix)
    let figure = real(zp[0])
    echo "gain_zp = $&figure"
    let figure = ph(zp[20] / zp[0])
    echo "phase_zp = $&figure"
    let figure = real(zn[0])
    echo "gain_zn = $&figure"
    let figure = ph(zn[20] / zn[0])
    echo "phase_zn = $&figure"
  end
  alter vy{$input} ac = 0
end

* Z+ output admittance
alter vzp ac = 1
ac dec 10 1e5 1e7
let yz = -i(vzp)
let figure = real(yz[0])
echo "gzp_s = $&figure"
let figure = imag(yz[20]) / ($pi2 * 1e7)
echo "czp_f = $&figure"
alter vzp ac = 0

* X voltage and Z+ current noise with every input held
noise v(x) vy1 dec 10 1e3 1e8 1
setplot previous
write ddcc_x_noise.raw onoise_spectrum
noise v(nzp) vy1 dec 10 1e3 1e8 1
setplot previous
write ddcc_zp_noise.raw onoise_spectrum

if $failed = 0
  echo "ddcc_done = 1"
end
.endc
.end
