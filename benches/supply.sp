supply shift of the front end
.include circuits/frontend.spice
* a static level plus a 10 us ramp within the hold, both set per run
vdd vdd vramp dc {vdd}
vramp vramp 0 pulse(0 0 60u 10u 10u 1 2)

* bench drivers, 5 ns source edges through kit inverters
.subckt tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_inv

* phi2 high from 25.2 us to 49.6 us of each 50 us clock
vphi2_n phi2_n 0 pulse({vdd} 0 25.2u 5n 5n 24.395u 50u)
xdphi2 phi2_n phi2 vdd 0 tb_inv
xdphi2b phi2 phi2_b vdd 0 tb_inv

* pre-charge in clock 0, a vbe cycle in clock 1, then dvbe cycles with sel 0 to 7
vpre_n pre_n 0 pwl(0u 0 49.7u 0 49.705u {vdd})
vrun_n run_n 0 pwl(0u {vdd} 49.7u {vdd} 49.705u 0)
vbs_n bs_n 0 pwl(0u {vdd} 49.7u {vdd} 49.705u 0 99.7u 0 99.705u {vdd})
vsel0_n sel0_n 0 pwl(0u 0 149.7u 0 149.705u {vdd})
vsel1_n sel1_n 0 pwl(0u {vdd} 149.7u {vdd} 149.705u 0 199.7u 0 199.705u {vdd})
vsel2_n sel2_n 0 pwl(0u {vdd} 199.7u {vdd} 199.705u 0 249.7u 0 249.705u {vdd})
vsel3_n sel3_n 0 pwl(0u {vdd} 249.7u {vdd} 249.705u 0 299.7u 0 299.705u {vdd})
vsel4_n sel4_n 0 pwl(0u {vdd} 299.7u {vdd} 299.705u 0 349.7u 0 349.705u {vdd})
vsel5_n sel5_n 0 pwl(0u {vdd} 349.7u {vdd} 349.705u 0 399.7u 0 399.705u {vdd})
vsel6_n sel6_n 0 pwl(0u {vdd} 399.7u {vdd} 399.705u 0 449.7u 0 449.705u {vdd})
vsel7_n sel7_n 0 pwl(0u {vdd} 449.7u {vdd} 449.705u 0)
xdpre pre_n pre vdd 0 tb_inv
xdrun run_n run vdd 0 tb_inv
xdbs bs_n bs vdd 0 tb_inv
xdsel0 sel0_n sel0 vdd 0 tb_inv
xdsel1 sel1_n sel1 vdd 0 tb_inv
xdsel2 sel2_n sel2 vdd 0 tb_inv
xdsel3 sel3_n sel3 vdd 0 tb_inv
xdsel4 sel4_n sel4 vdd 0 tb_inv
xdsel5 sel5_n sel5 vdd 0 tb_inv
xdsel6 sel6_n sel6 vdd 0 tb_inv
xdsel7 sel7_n sel7 vdd 0 tb_inv

xfe vdd 0 pre 0 run bs phi2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e_l e_r ib1 ib2 frontend
* res_xhigh_po can lead the operating point astray, so start it near the pre-charge solution
.nodeset v(xfe.vg)={vdd-1.13} v(xfe.va)={vdd-1.13} v(xfe.vf)={vdd-1.13}
.nodeset v(xfe.xamp.rc1)={vdd-0.05} v(xfe.xamp.rc2)={vdd-0.1} v(xfe.xamp.rc3)={vdd-0.15} v(xfe.xamp.rc4)={vdd-0.2}
.nodeset v(xfe.xamp.rc5)={vdd-0.25} v(xfe.xamp.rc6)={vdd-0.3} v(xfe.xamp.rc7)={vdd-0.35} v(xfe.xamp.vcr)={vdd-0.4}
.nodeset v(xfe.vcas)={vdd-1.31} v(xfe.n_l)=0.656 v(xfe.xcore.rb1)=0.643 v(xfe.xcore.rb2)=0.631 v(xfe.xcore.rb3)=0.618
.nodeset v(e_l)=0.606 v(e_r)=0.656


* dac load, 29 units of 50 fF per side to the summing nodes
vsum sum 0 0.7
xcdl e_l sum sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xcdr e_r sum sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9

* bias block diodes, with an ammeter on ib1
vib1 ib1 ib1m 0
xbd1 ib1m ib1m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gear, since the trapezoidal rule rings at long steps and splits the held current
.option method=gear

.control
set num_threads=1
set numdgt=8
save v(e_l) v(e_r)
set failed = 0
set mulist = ( )
set vbelist = ( )
set dvbelist = ( )

* three static supplies, each pre-charged at its own level, then 1.8 V moved
* by -0.18 and +0.18 V within the hold
let supplies = vector(5)
let steps = 0 * vector(5)
let supplies[0] = 1.62
let supplies[1] = 1.8
let supplies[2] = 1.98
let supplies[3] = 1.8
let supplies[4] = 1.8
let steps[3] = -0.18
let steps[4] = 0.18
let run = 0
while run < 5
  let supply = supplies[run]
  let step = steps[run]
  alter vdd dc = $&supply
  alter @vramp[pulse] = [ 0 $&step 60u 10u 10u 1 2 ]
  tran 0.1u 500u
  let vbe_sum = 0
  let dvbe_sum = 0
  let k = 0
  while k < 8
    let t1a = (2 + k) * 50u + 22.5u
    let t1b = t1a + 2u
    let t2a = t1a + 25u
    let t2b = t2a + 2u
    let el1 = -1
    let er1 = -1
    let el2 = -1
    let er2 = -1
    meas tran el1 avg v(e_l) from=$&t1a to=$&t1b
    meas tran er1 avg v(e_r) from=$&t1a to=$&t1b
    meas tran el2 avg v(e_l) from=$&t2a to=$&t2b
    meas tran er2 avg v(e_r) from=$&t2a to=$&t2b
    if el1 < 0 | er1 < 0 | el2 < 0 | er2 < 0
      set failed = 1
    end
    let vbe_sum = vbe_sum + el1
    let dvbe_sum = dvbe_sum + 0.5 * ((el2 - el1) + (er1 - er2))
    let k = k + 1
  end
  let vbe = vbe_sum / 8
  let dvbe = dvbe_sum / 8
  let mu = 13.5 * dvbe / (vbe + 13.5 * dvbe)
* mu is kept in two parts, because a variable holds six digits
  let mu_hi = floor(1e4 * mu)
  let mu_lo = 1e4 * mu - mu_hi
  set mulist = ( $mulist $&mu_hi $&mu_lo )
  set vbelist = ( $vbelist $&vbe )
  set dvbelist = ( $dvbelist $&dvbe )
  let run = run + 1
end

if $failed = 1
  echo "error: a level was not measured"
else
  compose parts values $mulist
  let count = length(parts) / 2
  let mus = vector(count)
  let j = 0
  while j < count
    let mus[j] = (parts[2 * j] + parts[2 * j + 1]) / 1e4
    let j = j + 1
  end
  compose vbes values $vbelist
  compose dvbes values $dvbelist
  let shifts = 575e3 * abs(mus - mus[1])
  let static_lo = shifts[0]
  let static_hi = shifts[2]
  let moved_lo = shifts[3]
  let moved_hi = shifts[4]
  let worst = vecmax(shifts)
  let vbe_ref = 1000 * vbes[1]
  let dvbe_ref = 1000 * dvbes[1]
  echo "shift_mk = $&worst"
  echo "static_lo_mk = $&static_lo"
  echo "static_hi_mk = $&static_hi"
  echo "moved_lo_mk = $&moved_lo"
  echo "moved_hi_mk = $&moved_hi"
  echo "vbe_mv = $&vbe_ref"
  echo "dvbe_mv = $&dvbe_ref"
end
echo "mu per run: $mulist"
echo "vbe per run: $vbelist"
echo "dvbe per run: $dvbelist"

.endc
.end
