comparator offset, delay, kickback, memory and latch

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt bench_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* strobe every 1 us, high 0.5 us, through kit gates
* from 134.7 us only every fifth strobe passes, so the latch sees a long reset as in the sensor
vstb stb_src 0 pulse({vdd} 0 0.1u 5n 5n 0.5u 1u)
vgap gap 0 pulse(0 {vdd} 134.7u 5n 5n 3.99u 5u)
xstb stb_src gap strobe vdd vss bench_nor2
vrst rst_src 0 pwl(0 0 4.9u 0 4.905u {vdd} 132u {vdd} 132.005u 0 133u 0 133.005u {vdd})
xrst rst_src rst vdd vss bench_inv
vrun run_src 0 pwl(0 0 196.7u 0 196.705u {vdd} 201.7u {vdd} 201.705u 0 206.7u 0 206.705u {vdd})
xrun run_src run vdd vss bench_inv

* input common mode, 0.2 and 1.1 V at the ends of the plates' range, and half difference
vcm cm 0 pwl(0 0.2 8.8u 0.2 8.81u 1.1 10.8u 1.1 10.81u 0.2 71.7u 0.2 71.71u 1.1
+ 134.5u 1.1 134.51u 0.2 175u 0.2 175.01u 1.1)
vhp srcp cm pwl(0 10m 5.8u 10m 5.81u -10m 6.8u -10m 6.81u -2.5m 7.65u -2.5m 7.66u 2.5m
+ 8.8u 2.5m 8.81u -2.5m 9.65u -2.5m 9.66u 2.5m 10.8u 2.5m 10.81u -15m 11.6u -15m 71.6u 15m
+ 71.7u 15m 71.71u -15m 71.8u -15m 131.8u 15m
+ 136.6u 15m 136.61u 10m 141.6u 10m 141.61u -10m 146.6u -10m 146.61u 10m 151.6u 10m
+ 151.61u -10m 156.6u -10m 156.61u 2.5m 161.6u 2.5m 161.61u -2.5m 166.6u -2.5m 166.61u 2.5m
+ 171.6u 2.5m 171.61u -2.5m 176.6u -2.5m 176.61u -50m 181.6u -50m 181.61u 2.5m 186.6u 2.5m
+ 186.61u 50m 191.6u 50m 191.61u -2.5m 196.6u -2.5m 196.61u 50m 201.6u 50m 201.61u 2.5m
+ 206.6u 2.5m 206.61u -50m)
vhn cm srcn pwl(0 10m 5.8u 10m 5.81u -10m 6.8u -10m 6.81u -2.5m 7.65u -2.5m 7.66u 2.5m
+ 8.8u 2.5m 8.81u -2.5m 9.65u -2.5m 9.66u 2.5m 10.8u 2.5m 10.81u -15m 11.6u -15m 71.6u 15m
+ 71.7u 15m 71.71u -15m 71.8u -15m 131.8u 15m
+ 136.6u 15m 136.61u 10m 141.6u 10m 141.61u -10m 146.6u -10m 146.61u 10m 151.6u 10m
+ 151.61u -10m 156.6u -10m 156.61u 2.5m 161.6u 2.5m 161.61u -2.5m 166.6u -2.5m 166.61u 2.5m
+ 171.6u 2.5m 171.61u -2.5m 176.6u -2.5m 176.61u -50m 181.6u -50m 181.61u 2.5m 186.6u 2.5m
+ 186.61u 50m 191.6u 50m 191.61u -2.5m 196.6u -2.5m 196.61u 50m 201.6u 50m 201.61u 2.5m
+ 206.6u 2.5m 206.61u -50m)
* the inputs are the floating lower plates of c_int, about 0.6 pF to ground each; the plates
* follow the ota through 100 kohm and a switch that opens 80 ns before each strobe
vtrack track_src 0 pulse(0 {vdd} 0.02u 5n 5n 0.695u 1u)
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

* the latch resolves millivolts, and reltol=1e-4 alone left about 2 mV of numerical offset
.option reltol=1e-5

* controller input and wiring
xld d vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

.control
set num_threads=1
save v(strobe) v(rst) v(run) v(d) v(inp) v(inn) v(srcp) v(srcn)
tran 0.5n 211u
let half = 0.5 * vecmax(v(strobe))
let failed = 0
let errors = 0
set measures = ( d_rst d_set d_clr d_rst2 d_end delay_lo delay_hi kick_max kick_min kick_cm_max kick_cm_min trip_lo trip_hi )
set measures = ( $measures vin_held cm_held kick_left )
foreach name $measures
  let $name = -1e30
end

* rst holds d low through five strobes
meas tran d_rst max v(d) from=0.2u to=4.9u

* +20 mV sets d, -20 mV clears it
meas tran d_set find v(d) at=5.25u
meas tran d_clr find v(d) at=6.25u
* rst with d = 1 and a strobe firing at +40 mV
meas tran d_rst2 find v(d) at=132.3u
meas tran d_end find v(d) at=131.9u

* 5 mV overdrive after a -5 mV decision, common mode 0.2 and 1.1 V
meas tran delay_lo trig v(strobe) val=$&half rise=1 td=8u targ v(d) val=$&half rise=1 td=8u
meas tran delay_hi trig v(strobe) val=$&half rise=1 td=10u targ v(d) val=$&half rise=1 td=10u

* kickback on the floating input plates during the 5 mV decision, from their level
* just before the strobe until the plates are driven again
let vin = v(inp) - v(inn)
let vcm_in = (v(inp) + v(inn)) / 2
meas tran vin_held find vin at=8.095u
meas tran cm_held find vcm_in at=8.095u
let kick_diff = vin - vin_held
let kick_cm = vcm_in - cm_held
meas tran kick_max max kick_diff from=8.095u to=8.69u
meas tran kick_min min kick_diff from=8.095u to=8.69u
meas tran kick_cm_max max kick_cm from=8.095u to=8.69u
meas tran kick_cm_min min kick_cm from=8.095u to=8.69u
* what is left once the latch has reset at 8.6 us
meas tran kick_left find kick_diff at=8.69u

* offset from slow ramps, 1 mV per strobe
meas tran trip_lo when v(d)=$&half rise=1 td=11.7u
meas tran trip_hi when v(d)=$&half rise=1 td=71.9u

* alternating 20 and 5 mV after long resets, at 0.2 then 1.1 V common mode
* strobes 12 and 14 come with run low, so d must keep the previous decision
compose want values 1 0 1 0 1 0 1 0 0 1 1 0 0 1 1
let memory_errors = 0
let m = 0
while m lt 15
  let at_time = 139.4u + m * 5u
  let decision = -1e30
  meas tran decision find v(d) at=$&at_time
  if decision eq -1e30
    echo "error: memory measure at strobe $&m failed"
    let failed = failed + 1
  end
  let memory_errors = memory_errors + abs((decision gt half) - want[m])
  let m = m + 1
end

foreach name $measures
  if $name eq -1e30
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end

if failed eq 0
  * ramp diff at the pins 10 ns before the strobe that flipped d
  let strobe_lo = 0.1u + floor((trip_lo - 0.1u) / 1u) * 1u - 10n
  let strobe_hi = 0.1u + floor((trip_hi - 0.1u) / 1u) * 1u - 10n
  let vin_lo = -1e30
  let vin_hi = -1e30
  meas tran vin_lo find vin at=$&strobe_lo
  meas tran vin_hi find vin at=$&strobe_hi
  let failed = (vin_lo eq -1e30) + (vin_hi eq -1e30)
  let offset_lo = abs(vin_lo) * 1e3
  let offset_hi = abs(vin_hi) * 1e3
  let offset = offset_lo
  if offset_hi gt offset_lo
    let offset = offset_hi
  end

  let delay = delay_lo
  if delay_hi gt delay_lo
    let delay = delay_hi
  end
  let delay = delay * 1e9
  * with mismatch the offset can exceed the 5 mV overdrive, and d then flips strobes later
  let decided = delay lt 500

  let kickback = abs(kick_max)
  if abs(kick_min) gt kickback
    let kickback = abs(kick_min)
  end
  let kickback = kickback * 1e3
  let kickback_cm = abs(kick_cm_max)
  if abs(kick_cm_min) gt kickback_cm
    let kickback_cm = abs(kick_cm_min)
  end
  let kickback_cm = kickback_cm * 1e3
  let kick_residue = abs(kick_left) * 1e3

  * logic checks, each 0 or 1
  let errors = (d_rst gt half) + (d_set lt half) + (d_clr gt half)
  let errors = errors + (d_end lt half) + (d_rst2 gt half)

  if failed gt 0
    echo "error: input difference at the trip strobe not found"
  else
    echo "offset_mv = $&offset"
    echo "offset_lo_cm_mv = $&offset_lo"
    echo "offset_hi_cm_mv = $&offset_hi"
  end
  if decided
    echo "delay_ns = $&delay"
  else
    echo "error: no decision within the strobe at 5 mV overdrive"
  end
  echo "kickback_mv = $&kickback"
  echo "kickback_cm_mv = $&kickback_cm"
  echo "kick_residue_mv = $&kick_residue"
  echo "logic_errors = $&errors"
  echo "memory_errors = $&memory_errors"
else
  echo "error: $&failed measures failed"
end
.endc

.end
