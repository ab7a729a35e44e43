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

.subckt comparator_nor2 a b y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

* y = not(a1 b1 + a2 b2 + a3 b3)
.subckt comparator_aoi222 a1 b1 a2 b2 a3 b3 y vdd vss
* minimum length, logic, hvt pmos against leakage when hot
xn1a y a1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn1b m1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2a y a2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2b m2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn3a y a3 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn3b m3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1a p1 a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp1b p1 b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp2a p2 a2 p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp2b p2 b2 p1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp3a y a3 p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp3b y b3 p2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends

.subckt comparator vdd vss inp inn strobe ckc rst run d bs

* strobe gated by run, the latch stays in reset otherwise
xis strobe run fire_b vdd vss comparator_nand2

* strongarm latch, pmos input for a common mode of 0.55 to 0.8 V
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

* sr latch, ob rises when inp > inn
xir rst rst_b vdd vss comparator_inv
xset ob rst_b set_b vdd vss comparator_nand2
xclr oa rst_b clr_b vdd vss comparator_nand2
xq set_b d_b d vdd vss comparator_nand2
xq_b clr_b d rst_b d_b vdd vss comparator_nand3

* bs latch, transparent while ckc is high
* the d bs term covers the hazard when ckc falls with d = bs = 1
xic ckc ckc_b vdd vss comparator_inv
xhold ckc d ckc_b bs d bs hold_b vdd vss comparator_aoi222
xbs hold_b rst bs vdd vss comparator_nor2

.ends
