* switch_core alone with ideal phases, shared by the benches that simulate the core on its own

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
