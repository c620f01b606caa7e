comparator bench: offset by slow ramps direct and swapped, decision time at 1 mV, swap, schematic netlist

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* held outputs, 0.55 V common mode, ota modelled by 500 ohm into the 2 pF loads
vd vd 0 pwl(0.000n -5.0000m 2500.000n 5.0000m 3000.000n 5.0000m 5500.000n -5.0000m 5799.000n -1.0000m 5797.000n -1.0000m 5797.100n 1.0000m 5817.000n 1.0000m 5817.100n -1.0000m 5837.000n -1.0000m 5837.100n 1.0000m 5857.000n 1.0000m 5857.100n -1.0000m 5877.000n -1.0000m 5877.100n 1.0000m 5897.000n 1.0000m 5897.100n -1.0000m 5917.000n -1.0000m 5917.100n 1.0000m 5937.000n 1.0000m 5937.100n -1.0000m 5957.000n -1.0000m 5957.100n 1.0000m 5977.000n 1.0000m 5977.100n -1.0000m 5997.000n -1.0000m 5997.100n 1.0000m 6017.000n 1.0000m 6017.100n -1.0000m 6037.000n -1.0000m 6037.100n 1.0000m 6057.000n 1.0000m 6057.100n -1.0000m 6077.000n -1.0000m 6077.100n 1.0000m 6097.000n 1.0000m 6097.100n -1.0000m 6117.000n -1.0000m 6117.100n 1.0000m 6137.000n 1.0000m 6137.100n -1.0000m 6157.000n -1.0000m 6157.100n 1.0000m 6177.000n 1.0000m 6177.100n -1.0000m 6397.000n -1.0000m 6397.100n 2.0000m 6417.000n 2.0000m 6417.100n -2.0000m 6437.000n -2.0000m 6437.100n 2.0000m 6457.000n 2.0000m 6457.100n -2.0000m 6477.000n -2.0000m 6477.100n 2.0000m 6497.000n 2.0000m 6497.100n -2.0000m 6517.000n -2.0000m 6517.100n 2.0000m 6537.000n 2.0000m 6537.100n -2.0000m 6557.000n -2.0000m 6557.100n 2.0000m 6577.000n 2.0000m 6577.100n -2.0000m)
bp ps 0 v=0.55+0.5*v(vd)
bn ns 0 v=0.55-0.5*v(vd)
rp ps inp 500
rn ns inn 500
xlp inp vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xln inn vss cap_cmim w=36.5e-6 l=36.5e-6 m=1

* strobe every 20 ns, swap high for the second ramp and the last burst
vcmp cs 0 pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
xc1 cs cb vdd vss bench_inv
xc2 cb cmp vdd vss bench_inv
vswap ss 0 pwl(0 0 2.7u 0 2.7001u {vdd} 5.6u {vdd} 5.6001u 0 6.2u 0 6.2001u {vdd})
xs1 ss sb vdd vss bench_inv
xs2 sb swap vdd vss bench_inv

xdut vdd vss inp inn swap cmp out comparator
xlo out lb vdd vss bench_inv

.save v(vd) v(inp) v(inn) v(out) v(cmp) i(vdd) v(vdd)

.control
set num_threads=1
tran 50p 6.7u
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran tup when v(out)=$&half rise=1 from=0.1u to=2.6u
meas tran vup find v(vd) at=tup
meas tran tsw when v(out)=$&half rise=1 from=3.05u to=5.6u
meas tran vsw find v(vd) at=tsw
meas tran dr trig v(cmp) val=$&half rise=1 td=6004.000n targ v(out) val=$&half rise=1 td=6004.000n
meas tran df trig v(cmp) val=$&half rise=1 td=6024.000n targ v(out) val=$&half fall=1 td=6024.000n
meas tran iavg avg i(vdd) from=5.805u to=6.205u
let kdiff = abs(v(inp) - v(inn) - v(vd))
let kcm = abs(v(inp) + v(inn) - 1.1)/2
meas tran kick_d max kdiff from=5.805u to=6.205u
meas tran kick_c max kcm from=5.805u to=6.205u
let swapok = 1
meas tran o0 find v(out) at=6013.000n
if (o0 > half) <> 1
  let swapok = 0
end
meas tran o1 find v(out) at=6033.000n
if (o1 > half) <> 0
  let swapok = 0
end
meas tran o2 find v(out) at=6493.000n
if (o2 > half) <> 0
  let swapok = 0
end
meas tran o3 find v(out) at=6513.000n
if (o3 > half) <> 1
  let swapok = 0
end
if tup > 0.1u & tsw > 3.05u
  let offset_mv = vup*1000
  let offset_swap_mv = -vsw*1000
  echo "offset_mv = $&offset_mv"
  echo "offset_swap_mv = $&offset_swap_mv"
end
if dr > 0 & df > 0
  let decide_ns = dr*1e9
  if df > dr
    let decide_ns = df*1e9
  end
  echo "decide_ns = $&decide_ns"
end
let swap_ok = swapok
echo "swap_ok = $&swap_ok"
let power_uw = -iavg*vsup*20n*5e6*1e6
echo "power_uw = $&power_uw"
let kick_diff_mv = kick_d*1000
let kick_cm_mv = kick_c*1000
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
.endc
.end
