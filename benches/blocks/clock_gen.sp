clock_gen bench: dead times between ordered phase steps, clock_gen driving switch_core and th_core gate loads, schematic netlists

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* supply ramped from 0, so the run starts from power-up with every boost capacitor empty
vdd vdd 0 pwl(0 0 50n {vdd})
vss vss 0 0

* 5 MHz clock and modes through real edges
vclk clksrc 0 pulse(0 {vdd} 10n 80p 80p 99.92n 200n)
xi1 clksrc clkb vdd vss bench_inv
xi2 clkb clk vdd vss bench_inv
vpd pdsrc 0 0
xi3 pdsrc pdb vdd vss bench_inv
xi4 pdb pd vdd vss bench_inv
vcal calsrc 0 0
xi5 calsrc calb vdd vss bench_inv
xi6 calb cal_en vdd vss bench_inv

xdut vdd vss clk pd cal_en bp bp_b flip flip_b ors ors_b cal cal_b dacs cmp
+ release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b clock_gen

* switch core as its own load
vin inp 0 pwl(0 0 50n 0.6)
vip inn 0 pwl(0 0 50n 0.6)
xsw vdd vss inp inn xp xn release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b switch_core
xcp xp vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcn xn vss cap_cmim w=36.5e-6 l=36.5e-6 m=1

* th_core gate loads: flip 2x 40/80 um, cal 2x 12/24 um, small bottom-plate and short switches
xlf flip vss cap_cmim w=10e-6 l=10e-6 m=1
xlfb flip_b vss cap_cmim w=14e-6 l=14e-6 m=1
xlc cal vss cap_cmim w=6e-6 l=6e-6 m=1
xlcb cal_b vss cap_cmim w=8e-6 l=8e-6 m=1
xlb bp vss cap_cmim w=3e-6 l=3e-6 m=1
xlbb bp_b vss cap_cmim w=3e-6 l=3e-6 m=1
xlo ors vss cap_cmim w=4e-6 l=4e-6 m=1
xlob ors_b vss cap_cmim w=4e-6 l=4e-6 m=1
xld dacs vss cap_cmim w=5e-6 l=5e-6 m=1
xlm cmp vss cap_cmim w=3e-6 l=3e-6 m=1

.save v(vdd) v(clk) v(bp) v(flip) v(ors) v(release) v(kick) v(transfer_a) v(transfer_b) v(down_a) v(down_b) v(up_a) v(up_b) v(dacs)

.control
set num_threads=1
tran 0.1n 1000n uic
meas tran vsup avg v(vdd) from=100n to=150n
let th = vsup/2
let trn = v(transfer_a) + v(transfer_b)
let dwn = v(down_a) * v(down_b) / vsup
let upp = v(up_a) + v(up_b)
* track start after cycle 3 and hold start
let tr = 610n
let th0 = 710n
meas tran t_clkr when v(clk)=th rise=1 td=tr-5n
meas tran t_flipf when v(flip)=th fall=1 td=tr-5n
meas tran t_bpr when v(bp)=th rise=1 td=tr-5n
meas tran t_orsr when v(ors)=th rise=1 td=tr-5n
meas tran t_relf when v(release)=th fall=1 td=tr-5n
meas tran t_kickr when v(kick)=th rise=1 td=tr-5n
meas tran t_trnr when trn=th rise=1 td=tr-5n
meas tran t_dwnf when dwn=th fall=1 td=tr-5n
meas tran t_uppr when upp=th rise=1 td=tr-5n
meas tran t_clkf when v(clk)=th fall=1 td=th0-5n
meas tran t_bpf when v(bp)=th fall=1 td=th0-5n
meas tran t_orsf when v(ors)=th fall=1 td=th0-5n
meas tran t_uppf when upp=th fall=1 td=th0-5n
meas tran t_dwnr when dwn=th rise=1 td=th0-5n
meas tran t_trnf when trn=th fall=1 td=th0-5n
meas tran t_relr when v(release)=th rise=1 td=th0-5n
meas tran t_kickf when v(kick)=th fall=1 td=th0-5n
meas tran t_flipr when v(flip)=th rise=1 td=th0-5n
meas tran t_dacsr when v(dacs)=th rise=1 td=th0-5n
let dead = vector(15)
let dead[0] = t_bpr - t_flipf
let dead[1] = t_orsr - t_flipf
let dead[2] = t_kickr - t_bpr
let dead[3] = t_trnr - t_kickr
let dead[4] = t_relf - t_trnr
let dead[5] = t_dwnf - t_relf
let dead[6] = t_uppr - t_dwnf
let dead[7] = t_orsf - t_bpf
let dead[8] = t_uppf - t_bpf
let dead[9] = t_dwnr - t_uppf
let dead[10] = t_trnf - t_dwnr
let dead[11] = t_kickf - t_trnf
let dead[12] = t_relr - t_kickf
let dead[13] = t_flipr - t_relr
let dead[14] = t_dacsr - t_flipr
let dmin = vecmin(dead) * 1e9
let dmax = vecmax(dead) * 1e9
let flipd = (t_flipf - t_clkr) * 1e9
let bpd = (t_bpf - t_clkf) * 1e9
if t_dacsr > t_clkf
  echo "dead_min_ns = $&dmin"
  echo "dead_max_ns = $&dmax"
  echo "flip_delay_ns = $&flipd"
  echo "sample_delay_ns = $&bpd"
else
  echo "dead_min_ns = -1"
  echo "dead_max_ns = 99"
end
.endc
.end
