comparator input offset by bisection at the integrator's common mode

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* common mode from the bias block, fed with ptat currents as the front end makes them
bib1 vdd ib1 i = 50n * (temper + 273.15) / 298.15
bib2 vdd ib2 i = 50n * (temper + 273.15) / 298.15
xbias vdd vss ib1 ib2 vcm vbn vbp vcp bias

* one strobe at 0.5 us after a reset, through kit gates
vstb stb_src 0 pwl(0 0 0.5u 0 0.505u {vdd})
xstb stb_src strobe_b vdd vss bench_inv
xstb2 strobe_b strobe vdd vss bench_inv
vrst rst_src 0 pwl(0 0 0.1u 0 0.105u {vdd})
xrst rst_src rst vdd vss bench_inv
vrun run_src 0 0
xrun run_src run vdd vss bench_inv

* half the difference on each side of vcm, set by the search
vhp srcp vcm 0
vhn vcm srcn 0

* floating lower plates of c_int, 0.6 pF each, left by the ota 80 ns before the strobe
vtrack track_src 0 pwl(0 0 0.42u 0 0.425u {vdd})
xtrack track_src track vdd vss bench_inv
xtrack_b track track_b vdd vss bench_inv
rinp srcp ota_p 100k
rinn srcn ota_n 100k
xswpn ota_p track inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswpp ota_p track_b inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswnn ota_n track inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xswnp ota_n track_b inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cinp inp 0 0.6p
cinn inn 0 0.6p

xdut vdd vss inp inn strobe rst run d comparator
xld d vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* the latch resolves tenths of a millivolt, and reltol=1e-4 left about 2 mV of numerical offset
.option reltol=1e-5

.control
set num_threads=1
save v(xdut.oa) v(xdut.ob) v(inp) v(inn) v(vcm) v(vdd)
set low = -40e-3
set high = 40e-3
set held_low = 0
set held_high = 0
set outside = 0
set failed = 0
set common = 0

* the latch's own outputs are read at the end of the strobe, not d, because
* a decision near the trip point can outlast the 80 ns capture window
* steps 0 and 1 check the ends of the range, then bisection to 0.08 mV
let step = 0
while step < 12
  if step = 0
    set trial = $low
  end
  if step = 1
    set trial = $high
  end
  if step > 1
    let middle = ($low + $high) / 2
    set trial = "$&middle"
  end
  let half = $trial / 2
  alter vhp dc = $&half
  alter vhn dc = $&half
  tran 1n 0.95u
  let swing = v(vdd)[0]
  let latch = v(xdut.ob) - v(xdut.oa)
  let input = v(inp) - v(inn)
  let decision = -1e30
  let held = -1e30
  let level = -1e30
  meas tran decision find latch at=0.94u
  meas tran held find input at=0.49u
  meas tran level find v(vcm) at=0.49u
  if decision eq -1e30 | held eq -1e30 | level eq -1e30
    echo "error: decision at $trial V not measured"
    set failed = 1
    break
  end
  if abs(decision) lt swing / 2
    echo "error: no decision at $trial V within the strobe"
    set failed = 1
    break
  end
  set common = "$&level"
  let above = decision gt 0
  echo "trial $trial V, held $&held V, decision $&above"

  * the bracket keeps the plates' own difference at the strobe, so the
  * injection of the bench's track switches stays out of the figure
  if step = 0 & above
    set outside = 1
  end
  if step = 1 & above = 0
    set outside = 1
  end
  if $outside = 1
    break
  end
  if above
    set high = $trial
    set held_high = "$&held"
  else
    set low = $trial
    set held_low = "$&held"
  end
  let step = step + 1
end

if $failed = 0
  if $outside = 1
    echo "offset beyond the 40 mV search range"
    let offset = 40
  else
    let offset = 1e3 * abs($held_low + $held_high) / 2
  end
  let common = 1e3 * $common
  echo "offset_mv = $&offset"
  echo "offset_cm_mv = $&common"
end
.endc

.end
