switch_ron bench: on-resistance of both bootstrapped input switches in track over vin, switch_core alone with ideal phases

* supply from 0, clock_gen's phases as ideal sources, and the switch core
.include $ROOT/benches/switch_core_phases.spice

* differential ramp 0.35 to 0.85 V per side over ten periods, 200 ohm sources, inputs rise with the supply
vsp sp 0 pwl(0 0 50n 0.35 600n 0.35 2500n 0.85 3000n 0.85)
vsn sn 0 pwl(0 0 50n 0.85 600n 0.85 2500n 0.35 3000n 0.35)
rsp sp inp 200
rsn sn inn 200
* ideal 2.03 pF loads stand in for the 36.5 um sampling capacitors
cp xp vss 2.03p
cn xn vss 2.03p

* 100 uA probe drawn from each top plate late in every track
ipp xp 0 pulse(0 100u 60n 2n 2n 43n 200n)
ipn xn 0 pulse(0 100u 60n 2n 2n 43n 200n)

.save v(inp) v(inn) v(xp) v(xn) v(xdut.g_p) v(xdut.g_n)

.control
set num_threads=1
tran 0.1n 2700n uic
let dp = v(inp) - v(xp)
let dn = v(inn) - v(xn)
let rpmin = 1e9
let rpmax = 0
let rnmin = 1e9
let rnmax = 0
let nok = 0
let k = 3
while k < 13
  let t0 = 10n + k * 200n + 48n
  let t1 = 10n + k * 200n + 90n
  meas tran p0 find dp at=t0
  meas tran p1 find dp at=t1
  meas tran n0 find dn at=t0
  meas tran n1 find dn at=t1
  let rp = (p1 - p0) / 100u
  let rn = (n1 - n0) / 100u
  if rp > 0 & rn > 0
    let nok = nok + 1
  end
  if rp < rpmin
    let rpmin = rp
  end
  if rp > rpmax
    let rpmax = rp
  end
  if rn < rnmin
    let rnmin = rn
  end
  if rn > rnmax
    let rnmax = rn
  end
  let k = k + 1
end
let ron = rpmax
if rnmax > ron
  let ron = rnmax
end
let delta = rpmax - rpmin
if rnmax - rnmin > delta
  let delta = rnmax - rnmin
end
meas tran gp max v(xdut.g_p) from=600n to=2700n
meas tran gn max v(xdut.g_n) from=600n to=2700n
let gmax = gp
if gn > gmax
  let gmax = gn
end
if nok = 10
  echo "ron_max_ohm = $&ron"
  echo "ron_delta_ohm = $&delta"
  echo "g_max_v = $&gmax"
else
  echo "ron_max_ohm = 1e6"
  echo "ron_delta_ohm = 1e6"
end
.endc
.end
