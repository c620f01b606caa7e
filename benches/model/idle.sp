model parameters: charging current and capacitance of the idle boost branch's p node, switch_core alone with static phases and forced nodes
* branch a tracks and branch b is idle. The switch gate g_p, the idle top plate tb_p, the idle
* branch's p node pb_p and its well wb_p are forced through the flattened node names of the core.

vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 0.6
vinn inn 0 0.6
cp xp 0 2.03p
cn xn 0 2.03p
vrel release 0 0
vkick kick 0 {vdd}
vxa transfer_a 0 {vdd}
vxb transfer_b 0 0
vda down_a 0 0
vdb down_b 0 {vdd}
vua up_a 0 {vdd}
vub up_b 0 0
vsa select_a 0 0
vsb select_b 0 {vdd}

xsw vdd vss inp inn xp xn release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b switch_core

* the gate at vdd plus the overdrive, the idle top plate on vdd
vover over 0 0.5
eg xsw.g_p 0 vol = 'v(vdd) + v(over)'
vtb xsw.tb_p vdd 0

* the node the lag below the gate, its ammeter carrying what charges it
* The well is held on the gate, where it settles early in track. A well at the node's level would
* forward bias the charging pmos and overstate its current several times.
epb pbs 0 xsw.g_p 0 1
vlag pbs xsw.pb_p 0.01 ac 1
vwell xsw.wb_p xsw.g_p 0

* a shunt of 100 Gohm on every node defines the switch core's floating nodes, without which the
* operating points at ff_cold fail to converge; it adds at most 25 pA to the node's current
.option rshunt=1e11

.control
set over = ( 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 )
set lags = ( -0.32 -0.16 -0.08 -0.04 -0.02 -0.01 -0.005 0 0.005 0.01 0.02 0.04 0.08 0.16 0.32 0.64 )

* charging current over the overdrive, one sweep a lag
set sweeps = ( )
foreach lag $lags
  alter vlag dc = $lag
  dc vover 0.1 1.1 0.05
  set sweeps = ( $sweeps $curplot )
end

* capacitance of the node at a small lag: to every node (ac on the lag source, which moves the
* node down) and to every node but the gate and well (ac on the gate alone)
alter vlag dc = 0.005
set whole = ( )
set fixed = ( )
foreach level $over
  alter vover dc = $level
  alter @vover[acmag] = 0
  alter @vlag[acmag] = 1
  ac lin 1 1meg 1meg
  set whole = ( $whole $curplot )
  alter @vover[acmag] = 1
  alter @vlag[acmag] = 0
  ac lin 1 1meg 1meg
  set fixed = ( $fixed $curplot )
end

* The figures are printed after the last analysis, because a solver note on stderr can split a
* buffered line. Every analysis opens its own plot, so the indices are shell variables.
set k = 0
foreach plot $sweeps
  setplot $plot
  let charge = -i(vlag)
  let j = 0
  while j < 21
    let value = charge[j]
    let n = 21 * $k + j
    echo "idle_i_$&n = $&value"
    let j = j + 1
  end
  let next = $k + 1
  set k = "$&next"
end
set k = 0
foreach lag $lags
  echo "idle_lag_$k = $lag"
  let next = $k + 1
  set k = "$&next"
end
set j = 0
foreach plot $whole
  setplot $plot
  let capacitance = real(-imag(i(vlag)) / (2 * pi * 1meg))
  echo "idle_c_$j = $&capacitance"
  let next = $j + 1
  set j = "$&next"
end
set j = 0
foreach plot $fixed
  setplot $plot
  let capacitance = real(imag(i(vlag)) / (2 * pi * 1meg))
  echo "idle_cfix_$j = $&capacitance"
  let next = $j + 1
  set j = "$&next"
end
set j = 0
foreach level $over
  echo "idle_over_$j = $level"
  let next = $j + 1
  set j = "$&next"
end
.endc
.end
