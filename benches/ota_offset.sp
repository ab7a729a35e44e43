ota input offset in the integrator's phi1, unity gain through the cds switches

.include circuits/integrator.spice

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt bench_level in q q_b vdd vss
x1 in q_b vdd vss bench_inv
x2 q_b q vdd vss bench_inv
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* front-end currents, ptat as the front end makes them
bib1 vdd ib1 i = 50n * (temper + 273.15) / 298.15
bib2 vdd ib2 i = 50n * (temper + 273.15) / 298.15
xbias vdd vss ib1 ib2 vcm vbn vbp vcp bias

* emitters at the single unit and at seven units
bel vdd e_l i = 50n * (temper + 273.15) / 298.15
ber vdd e_r i = 350n * (temper + 273.15) / 298.15
xql vss vss e_l sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr vss vss e_r sky130_fd_pr__pnp_05v5_W3p40L3p40

* phi1 of a run cycle with bs high
vphi1 s1 0 {vdd}
vphi1e s1e 0 {vdd}
vphi2 s2 0 0
vphi2e s2e 0 0
vrun srun 0 {vdd}
vbs sbs 0 {vdd}
vrst srst 0 0
xl1 s1 phi1 phi1_b vdd vss bench_level
xl1e s1e phi1e phi1e_b vdd vss bench_level
xl2 s2 phi2 phi2_b vdd vss bench_level
xl2e s2e phi2e phi2e_b vdd vss bench_level
xlrun srun run run_b vdd vss bench_level
xlbs sbs bs bs_b vdd vss bench_level
xlrst srst int_rst rst_b vdd vss bench_level

xdac vdd vss e_l e_r bs run phi1 phi1_b phi2 phi2_b sp sn dac
xint vdd vss sp sn outp outn intp intn vcm vbn vbp vcp run int_rst phi1e phi1e_b phi2e phi2e_b integrator

.control
set num_threads=1
op
* outn drives sp and outp drives sn, so the outputs carry the offset at the inputs
let offset_signed = 1e3 * (v(outn) - v(outp))
let offset = abs(offset_signed)
let common = 1e3 * (v(outp) + v(outn)) / 2
echo "offset_mv = $&offset"
echo "offset_signed_mv = $&offset_signed"
echo "output_cm_mv = $&common"
.endc
.end
