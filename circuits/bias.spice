.subckt bias vdd vss ib1 ib2 vcm vbn vbp vcp

* diodes for the two front-end currents
* sink reference, two units of the ota sinks
xdiode1a ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode1b ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* narrow and long so vcm sits at 0.57 to 0.67 V over the corners
xdiode2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* rc filters to the ota lines
* the nfets carry no current and give about 50 kohm against the decoupling below,
* so switch kicks on vcm and vbn stay off the front-end mirror drains
xfiltn ib1 vdd vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfiltcm ib2 vdd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pmos references, one unit each for 25 nA
xmirbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmircp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* unit pmos diode of the ota sources
xdiodebp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* sparse stacked diode, leaves 0.13 to 0.22 V across the ota sources
xdiodecp1 vcp1 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdiodecp2 vcp vcp vcp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decoupling
* pmos lines to vdd so they follow supply steps
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 0.5 pF on vbn, 2 pF on vcm against the t-switch kicks
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* estimated wire load
cw_vcm vcm vss 40f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vcp vcp vss 20f

.ends bias
