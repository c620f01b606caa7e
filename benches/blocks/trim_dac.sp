trim_dac bench: charge each code injects into sp and sn held by sources, schematic netlist

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.param tp=200n

vdd vdd 0 {vdd}
vss vss 0 0
vlo dac_lo 0 0.25
vhi dac_hi 0 0.6

* summing nodes held at 0.25 V, stepped by 10 mV at the end to read their capacitance
vsp sp 0 pwl(0 0.25 13.1u 0.25 13.101u 0.26)
vsn sn 0 pwl(0 0.25 13.12u 0.25 13.121u 0.26)

* charge meters, the source current integrated on 1 pF so the sum uses the simulator's own integration
fqp 0 qsp vsp 1
cqp qsp 0 1p
rqp qsp 0 1e12
fqn 0 qsn vsn 1
cqn qsn 0 1p
rqn qsn 0 1e12

* period k carries code k, dacs high from 50 to 150 ns of each period
vdacs dsrc 0 pulse(0 {vdd} 50n 80p 80p {tp/2} {tp})
xd1 dsrc dacsb vdd vss bench_inv
xd2 dacsb dacs vdd vss bench_inv

vc0 s0 0 pulse(0 {vdd} 210n 80p 80p 199.92n 400n)
xc0a s0 b0 vdd vss bench_inv
xc0b b0 c0 vdd vss bench_inv
vc1 s1 0 pulse(0 {vdd} 410n 80p 80p 399.92n 800n)
xc1a s1 b1 vdd vss bench_inv
xc1b b1 c1 vdd vss bench_inv
vc2 s2 0 pulse(0 {vdd} 810n 80p 80p 799.92n 1600n)
xc2a s2 b2 vdd vss bench_inv
xc2b b2 c2 vdd vss bench_inv
vc3 s3 0 pulse(0 {vdd} 1610n 80p 80p 1599.92n 3200n)
xc3a s3 b3 vdd vss bench_inv
xc3b b3 c3 vdd vss bench_inv
vc4 s4 0 pulse(0 {vdd} 3210n 80p 80p 3199.92n 6400n)
xc4a s4 b4 vdd vss bench_inv
xc4b b4 c4 vdd vss bench_inv
vc5 s5 0 pulse(0 {vdd} 6410n 80p 80p 6399.92n 12800n)
xc5a s5 b5 vdd vss bench_inv
xc5b b5 c5 vdd vss bench_inv

* period 64 repeats code 0 with the half step
vhalf sh 0 pwl(0 0 12.81u 0 12.81008u {vdd})
xha sh bh vdd vss bench_inv
xhb bh half vdd vss bench_inv

xdut vdd vss sp sn c0 c1 c2 c3 c4 c5 half dacs dac_lo dac_hi trim_dac

.save v(qsp) v(qsn) v(dacs) v(c5)

.control
set num_threads=1
tran 0.2n 13.15u
let ncode = 64
let dmv = vector(64)
let fail = 0
let k = 0
while k < ncode
  let t1 = k*200n + 40n
  let t2 = k*200n + 145n
  meas tran qp1 find v(qsp) at=$&t1
  meas tran qp2 find v(qsp) at=$&t2
  meas tran qn1 find v(qsn) at=$&t1
  meas tran qn2 find v(qsn) at=$&t2
  let qp = (qp2 - qp1)*1p
  let qn = (qn2 - qn1)*1p
  if qp = qn & k > 0 & k <> 32
    let fail = 1
  end
  let dmv[k] = (qp - qn)/2p*1000
  let k = k + 1
end
meas tran qh1p find v(qsp) at=12.84u
meas tran qh2p find v(qsp) at=12.945u
meas tran qh1n find v(qsn) at=12.84u
meas tran qh2n find v(qsn) at=12.945u
let half_mv = ((qh2p - qh1p) - (qh2n - qh1n))*1p/2p*1000
meas tran qcp1 find v(qsp) at=13.099u
meas tran qcp2 find v(qsp) at=13.115u
meas tran qcn1 find v(qsn) at=13.119u
meas tran qcn2 find v(qsn) at=13.14u
let qcp = (qcp2 - qcp1)*1p
let qcn = (qcn2 - qcn1)*1p
let lsb = (dmv[63] - dmv[0])/63
let dnl = 0
let k = 1
while k < ncode
  let step = abs((dmv[k] - dmv[k-1])/lsb - 1)
  if step > dnl
    let dnl = step
  end
  let k = k + 1
end
if fail = 0
  let lsb_mv = lsb
  let span_lo_mv = dmv[0]
  let span_hi_mv = dmv[63]
  let dnl_max_lsb = dnl
  let zero_lsb = dmv[32]/lsb
  let half_lsb = (half_mv - dmv[0])/lsb
  let cap_sp_ff = -qcp/10m*1e15
  let cap_sn_ff = -qcn/10m*1e15
  echo "lsb_mv = $&lsb_mv"
  echo "span_lo_mv = $&span_lo_mv"
  echo "span_hi_mv = $&span_hi_mv"
  echo "dnl_max_lsb = $&dnl_max_lsb"
  echo "zero_lsb = $&zero_lsb"
  echo "half_lsb = $&half_lsb"
  echo "cap_sp_ff = $&cap_sp_ff"
  echo "cap_sn_ff = $&cap_sn_ff"
else
  echo "dnl_max_lsb = 99"
end
.endc
.end
