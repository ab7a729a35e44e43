* comparator

.subckt comparator_inv a y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt comparator_nand2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt comparator_nand3 a b c y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt comparator vdd vss inp inn strobe rst run d

* strobe gated by run, the latch stays in reset otherwise
xis strobe run fire_b vdd vss comparator_nand2

* strongarm latch, pmos input for a common mode of 0.2 to 1.1 V
* tail, 1 x 1 um, weak so the pair steers its current before the latch regenerates
* a strong tail pulled xa and xb near vdd before oa and ob moved, and the input was lost
xtail tail fire_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pair, lvt for headroom at 1.62 V, 16 x 1 um because its mismatch dominates the offset
xin_p xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xin_n xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* regeneration pairs, minimum length for fast regeneration, longer ones raised the offset
xlp_a oa ob xa vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp_b ob oa xb vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xln_a oa ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xln_b ob oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* reset to vss until fired, minimum width
xro_a oa fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xro_b ob fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrx_a xa fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrx_b xb fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* tail to vss as well, minimum width
* a floating tail kept a level set by earlier inputs and the pair then lagged the latch
xrt tail fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* capture window, a ramp that starts with the strobe and must outlast the slowest
* decision (58 ns at ss_cold with 5 mV at a 1.1 V common mode). It is still at 0.64
* to 0.82 V when the strobe ends, so its nand3 gates are not fully closed during
* the latch's reset.
xfire fire_b fire vdd vss comparator_inv
xwup window fire vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwdown foot fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* native nfet, gate on vdd, about 1.7 uA at every corner into 134 fF
xwlimit window vdd foot vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwc window vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xir rst rst_b vdd vss comparator_inv

* sr latch, ob rises when inp > inn
* oa and ob see only static nand loads, because a gate input stacked under the
* window would couple its floating mid node into them and set an offset that
* follows the previous decision
xset ob rst_b set_b vdd vss comparator_nand2
xclr oa rst_b clr_b vdd vss comparator_nand2
xseti set_b set vdd vss comparator_inv
xclri clr_b clr vdd vss comparator_inv
xsetw set fire window setw_b vdd vss comparator_nand3
xclrw clr fire window clrw_b vdd vss comparator_nand3
xq setw_b d_b d vdd vss comparator_nand2
xq_b clrw_b d rst_b d_b vdd vss comparator_nand3

.ends
