comparator bench: offset by slow ramps direct and swapped, decision time at 1 mV, swap, schematic netlist

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* held outputs, 0.55 V common mode, ota modelled by 500 ohm into the 2 pF loads
vd vd 0 pwl(0.000n -6.0000m 4000.000n 6.0000m 4020.000n 6.0000m 4200.000n 6.0000m 8200.000n -6.0000m 8399.000n -1.0000m 8397.000n -1.0000m 8397.100n 1.0000m 8417.000n 1.0000m 8417.100n -1.0000m 8437.000n -1.0000m 8437.100n 1.0000m 8457.000n 1.0000m 8457.100n -1.0000m 8477.000n -1.0000m 8477.100n 1.0000m 8497.000n 1.0000m 8497.100n -1.0000m 8517.000n -1.0000m 8517.100n 1.0000m 8537.000n 1.0000m 8537.100n -1.0000m 8557.000n -1.0000m 8557.100n 1.0000m 8577.000n 1.0000m 8577.100n -1.0000m 8597.000n -1.0000m 8597.100n 1.0000m 8617.000n 1.0000m 8617.100n -1.0000m 8637.000n -1.0000m 8637.100n 1.0000m 8657.000n 1.0000m 8657.100n -1.0000m 8677.000n -1.0000m 8677.100n 1.0000m 8697.000n 1.0000m 8697.100n -1.0000m 8717.000n -1.0000m 8717.100n 1.0000m 8737.000n 1.0000m 8737.100n -1.0000m 8757.000n -1.0000m 8757.100n 1.0000m 8777.000n 1.0000m 8777.100n -1.0000m 8997.000n -1.0000m 8997.100n 2.0000m 9017.000n 2.0000m 9017.100n -2.0000m 9037.000n -2.0000m 9037.100n 2.0000m 9057.000n 2.0000m 9057.100n -2.0000m 9077.000n -2.0000m 9077.100n 2.0000m 9097.000n 2.0000m 9097.100n -2.0000m 9117.000n -2.0000m 9117.100n 2.0000m 9137.000n 2.0000m 9137.100n -2.0000m 9157.000n -2.0000m 9157.100n 2.0000m 9177.000n 2.0000m 9177.100n -2.0000m)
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
vswap ss 0 pwl(0 0 4.0u 0 4.0001u {vdd} 8.2u {vdd} 8.2001u 0 8.8u 0 8.8001u {vdd})
xs1 ss sb vdd vss bench_inv
xs2 sb swap vdd vss bench_inv

xdut vdd vss inp inn swap cmp out comparator
xlo out lb vdd vss bench_inv

.save v(vd) v(inp) v(inn) v(out) v(cmp) i(vdd) v(vdd)

.control
set num_threads=1
tran 20p 9.2u
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran tup when v(out)=$&half rise=1 from=0.1u to=4u
meas tran vup find v(vd) at=tup
meas tran tsw when v(out)=$&half rise=1 from=4.25u to=8.2u
meas tran vsw find v(vd) at=tsw
meas tran dr trig v(cmp) val=$&half rise=1 td=8604.000n targ v(out) val=$&half rise=1 td=8604.000n
meas tran df trig v(cmp) val=$&half rise=1 td=8624.000n targ v(out) val=$&half fall=1 td=8624.000n
meas tran iavg avg i(vdd) from=8.405u to=8.805u
let swapok = 1
meas tran o0 find v(out) at=8613.000n
if (o0 > half) <> 1
  let swapok = 0
end
meas tran o1 find v(out) at=8633.000n
if (o1 > half) <> 0
  let swapok = 0
end
meas tran o2 find v(out) at=9093.000n
if (o2 > half) <> 0
  let swapok = 0
end
meas tran o3 find v(out) at=9113.000n
if (o3 > half) <> 1
  let swapok = 0
end
if tup > 0.1u & tsw > 4.25u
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
.endc
.end
