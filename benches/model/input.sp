model parameters: current that the switch core's input draws over the input and its direction, the sfdr bench's sine, switch_core alone with ideal phases

* supply ramped from 0, so the run starts from power-up with every boost capacitor empty
vdd vdd 0 pwl(0 0 50n {vdd})
vss vss 0 0

* ideal phases stand in for clock_gen: clk rises at 10 ns, period 200 ns, track while clk
* is high, branch a serves the even tracks; each step follows the one before by one 1 ns
* stage of the phase table, and every phase is scaled with the supply as it ramps
.subckt phase out vdd low=0 high=1 delay=0 width=100n period=200n
vs s 0 pulse({low} {high} {delay} 100p 100p {width} {period})
bs out 0 v=v(s)*v(vdd)
.ends
xkick kick vdd phase delay=14n width=100n
xrel release vdd phase low=1 high=0 delay=16n width=99n
xxa transfer_a vdd phase delay=15n width=98n period=400n
xxb transfer_b vdd phase delay=215n width=98n period=400n
xda down_a vdd phase low=1 high=0 delay=17n width=95n period=400n
xdb down_b vdd phase low=1 high=0 delay=217n width=95n period=400n
xua up_a vdd phase delay=18n width=93n period=400n
xub up_b vdd phase delay=218n width=93n period=400n
xsa select_a vdd phase low=1 high=0 delay=117n width=200n period=400n
xsb select_b vdd phase delay=117n width=200n period=400n

xdut vdd vss inp inn xp xn release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b switch_core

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
