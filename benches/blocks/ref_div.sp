ref_div bench: divider taps and reference current after pd release, schematic netlist

.subckt bench_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vref vsrc 0 0.6
rref vsrc vref 100

* pd high for 1 us, then released
vpd pdsrc 0 pulse({vdd} 0 1u 80p 80p 1 2)
xi1 pdsrc pdb vdd vss bench_inv
xi2 pdb pd vdd vss bench_inv

xdut vdd vss vref pd vcmi vcmo dac_lo dac_hi ref_div

* sc cmfb sampling caps as the vcmo load
xcl vcmo vss cap_cmim w=8e-6 l=8e-6 m=1

* second copy with 1 uA drawn from vcmi, about 2 x 2 pF refreshed by 0.05 V at 5 MHz
vref2 vsrc2 0 0.6
rref2 vsrc2 vref2b 100
xdut2 vdd vss vref2b pd vcmi2 vcmo2 lo2 hi2 ref_div
iload vcmi2 0 1u
xcl2 vcmo2 vss cap_cmim w=8e-6 l=8e-6 m=1

.save v(vcmi) v(vcmo) v(dac_lo) v(dac_hi) i(vref) v(vcmi2)

.control
set num_threads=1
tran 2n 6u
meas tran pd_i avg i(vref) from=0.5u to=0.95u
meas tran vcmi_v avg v(vcmi) from=5.8u to=6u
meas tran vcmo_v avg v(vcmo) from=5.8u to=6u
meas tran dac_lo_v avg v(dac_lo) from=5.8u to=6u
meas tran dac_hi_v avg v(dac_hi) from=5.8u to=6u
meas tran ref_i avg i(vref) from=5.8u to=6u
meas tran vcmi_ld avg v(vcmi2) from=5.8u to=6u
let vcmi_end = vcmi_v
let settle_t = 0
meas tran settle_t when v(vcmi)=vcmi_end+1m fall=last
let ok = 1
if vcmi_v < 0.1 | vcmi_v > 0.5
  let ok = 0
end
if ok = 1
  echo "vcmi = $&vcmi_v"
  echo "vcmo = $&vcmo_v"
  echo "dac_lo = $&dac_lo_v"
  echo "dac_hi = $&dac_hi_v"
  let ref_ua = -ref_i*1e6
  let pd_na = -pd_i*1e9
  echo "ref_ua = $&ref_ua"
  echo "pd_na = $&pd_na"
  echo "vcmi_1ua = $&vcmi_ld"
  if settle_t > 1u
    let settle_ns = (settle_t - 1u)*1e9
    echo "settle_ns = $&settle_ns"
  end
else
  echo "vcmi = -1"
end
.endc
.end
