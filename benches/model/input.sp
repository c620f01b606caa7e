model parameters: current that the switch core's input draws over the input and its direction, the sfdr bench's sine, switch_core alone with ideal phases

* supply from 0, clock_gen's phases as ideal sources, and the switch core
.include $ROOT/benches/switch_core_phases.spice

* the sfdr bench's sine through the 200 ohm sources, after four cycles that fill the boost
* capacitors; 64 tracks, each read 100 ns after clk rises, 2 ns before the bottom plates open
vsp sp 0 sin(0.6 0.25 2.421875e6 0.8u)
vsn sn 0 sin(0.6 -0.25 2.421875e6 0.8u)
rsp sp inp 200
rsn sn inn 200
* ideal 2.03 pF loads stand in for the 36.5 um sampling capacitors
cp xp vss 2.03p
cn xn vss 2.03p

.save v(inp) v(inn) v(sp) v(sn)

.control
tran 0.1n 13.7u 0 1n uic
let k = 0
while k < 64
  let t = 10n + (k + 4) * 200n + 100n
  let ta = t - 1n
  let tb = t + 1n
  meas tran lp find v(inp) at=t
  meas tran sp0 find v(sp) at=t
  meas tran spa find v(sp) at=ta
  meas tran spb find v(sp) at=tb
  meas tran ln find v(inn) at=t
  meas tran sn0 find v(sn) at=t
  meas tran sna find v(sn) at=ta
  meas tran snb find v(sn) at=tb
  let ip = (sp0 - lp) / 200
  let in = (sn0 - ln) / 200
  let dp = (spb - spa) / 2n
  let dn = (snb - sna) / 2n
  echo "input_p_$&k = $&lp"
  echo "input_n_$&k = $&ln"
  echo "current_p_$&k = $&ip"
  echo "current_n_$&k = $&in"
  echo "slope_p_$&k = $&dp"
  echo "slope_n_$&k = $&dn"
  let k = k + 1
end
.endc
.end
