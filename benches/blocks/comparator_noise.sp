comparator noise: input pair and input network from .noise, integrated over the noise bandwidth of one strobe's integration window (estimate), schematic netlist

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* held outputs at 0.55 V common mode, ota modelled by 500 ohm into the 2 pF loads
vcm cm 0 0.55
vin ps cm dc 0 ac 1
rp ps inp 500
rn cm inn 500
xlp inp vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xln inn vss cap_cmim w=36.5e-6 l=36.5e-6 m=1

* reset at the operating point, one strobe at 10 ns
vcmp cs 0 pwl(0 0 10n 0 10.08n {vdd})
xc1 cs cb vdd vss bench_inv
xc2 cb cmp vdd vss bench_inv
vswap swap 0 0

xdut vdd vss inp inn swap cmp out comparator
xlo out lb vdd vss bench_inv

* one device of the input pair (40/0.5 um) at the bias of the integration phase, its drain current
* read by a noiseless transresistance, so .noise refers the pair's own noise to its gate
vgate rg 0 dc 0.55 ac 1
vsource rs 0 dc 0
vdrain rd 0 dc {vdd}
vmeter rd rdm 0
xpair rdm rg rs 0 sg13_lv_nmos w=40u l=0.5u ng=8 m=1
hmeter rout 0 vmeter 1k

.control
set num_threads=1

* integration window: from the strobe until a and b have fallen by about a pmos threshold (0.4 v),
* when the latch pmos turn on; the tail node is read halfway through it
alter vin dc = 1m
tran 2p 11n
let half = v(vdd)[0]/2
let knee = v(vdd)[0] - 0.4
let both = (v(xdut.a) + v(xdut.b))/2
meas tran tstrobe when v(cmp)=$&half rise=1 from=9n
meas tran tlatch when both=$&knee fall=1 from=9n
let tmid = (tstrobe + tlatch)/2
meas tran vtail find v(xdut.tail) at=$&tmid
alter vin dc = 0
let window = tlatch - tstrobe

if window > 1p
  let bandwidth = 1/(2*window)
  let window_ps = window*1e12
  echo "window_ps = $&window_ps"
  set bw = $&bandwidth
  set tail = $&vtail

* input network: output resistance, swap gates and the 0.38 pF gate capacitors, in reset;
* the noise totals of ngspice are rms already
  noise v(xdut.g1, xdut.g2) vin dec 20 1e3 $&bandwidth
  setplot noise2
  let gates_uv = onoise_total*1e6
  echo "gates_uv = $&gates_uv"
  set gates = $&gates_uv

* input pair: two devices, white noise well above the flicker corner, over the window's bandwidth
  alter vsource dc = $tail
  noise v(rout) vgate dec 20 1e6 1e8
  setplot noise3
  let density = inoise_spectrum[0]
  let pair_uv = sqrt(2*density^2*$bw)*1e6
  echo "pair_uv = $&pair_uv"
  let noise_uv = sqrt($gates^2 + pair_uv^2)
  echo "noise_uv = $&noise_uv"
end
.endc
.end
