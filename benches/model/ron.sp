model parameters: on-resistance of both input switches at eleven input levels, switch_core alone with ideal phases

* supply from 0, clock_gen's phases as ideal sources, and the switch core
.include $ROOT/benches/switch_core_phases.spice

* eleven levels per side, 0.35 to 0.85 V, after three tracks that fill the boost capacitors;
* each level is set in the hold before its track, through the 200 ohm sources
vsp sp 0 pwl(0 0 50n 0.35 520n 0.35 521n 0.35 720n 0.35 721n 0.40 920n 0.40 921n 0.45 1120n 0.45 1121n 0.50 1320n 0.50 1321n 0.55 1520n 0.55 1521n 0.60 1720n 0.60 1721n 0.65 1920n 0.65 1921n 0.70 2120n 0.70 2121n 0.75 2320n 0.75 2321n 0.80 2520n 0.80 2521n 0.85)
vsn sn 0 pwl(0 0 50n 0.85 520n 0.85 521n 0.85 720n 0.85 721n 0.80 920n 0.80 921n 0.75 1120n 0.75 1121n 0.70 1320n 0.70 1321n 0.65 1520n 0.65 1521n 0.60 1720n 0.60 1721n 0.55 1920n 0.55 1921n 0.50 2120n 0.50 2121n 0.45 2320n 0.45 2321n 0.40 2520n 0.40 2521n 0.35)
rsp sp inp 200
rsn sn inn 200
* ideal 2.03 pF loads stand in for the 36.5 um sampling capacitors
cp xp vss 2.03p
cn xn vss 2.03p

* 100 uA probe drawn from each top plate late in every track
ipp xp 0 pulse(0 100u 60n 2n 2n 43n 200n)
ipn xn 0 pulse(0 100u 60n 2n 2n 43n 200n)

.save v(inp) v(inn) v(xp) v(xn)

.control
tran 0.1n 2810n uic
let dp = v(inp) - v(xp)
let dn = v(inn) - v(xn)
let k = 0
while k < 11
  let t0 = 10n + (k + 3) * 200n + 48n
  let t1 = 10n + (k + 3) * 200n + 90n
  meas tran p0 find dp at=t0
  meas tran p1 find dp at=t1
  meas tran n0 find dn at=t0
  meas tran n1 find dn at=t1
  meas tran vp find v(inp) at=t0
  meas tran vn find v(inn) at=t0
  let rp = (p1 - p0) / 100u
  let rn = (n1 - n0) / 100u
  echo "vin_p_$&k = $&vp"
  echo "vin_n_$&k = $&vn"
  echo "ron_p_$&k = $&rp"
  echo "ron_n_$&k = $&rn"
  let k = k + 1
end
.endc
.end
