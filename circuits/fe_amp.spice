.subckt fe_amp vdd vss pre_d pre_db pre_b n_l e_r va nb vcas ft fd1 vf vu pd_b

* vcas and tail bias
* l=8 for mirror accuracy
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnbm vcas nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* eight pfet segments with their gates on vcas drop about twice the sources'
* overdrive above the replica, so the sources' vsd is 0.33 to 0.49 V over the
* corners. the segments shorten towards the pinched end so that each drops about
* the same, which keeps the operating point near the decks' nodesets on rc1 to rc7
* and vcr. without that the first newton pass overflowed r_bias's model at times.
xrc1 rc1 vcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=17 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc2 rc2 vcas rc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=14.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc3 rc3 vcas rc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=12.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc4 rc4 vcas rc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc5 rc5 vcas rc4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc6 rc6 vcas rc5 vdd sky130_fd_pr__pfet_01v8 w=1 l=5.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc7 rc7 vcas rc6 vdd sky130_fd_pr__pfet_01v8 w=1 l=3.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrc8 vcr vcas rc7 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* cascode replica, so its vsg cancels
xvcd vcas vcas vcr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.8 pF mim to vdd holds vcas against supply steps and the route latches' edges
xcvcas vcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* tail line at low overdrive, 20 nA
xnbt vb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvbd vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 0.2 pF keeps vb quiet
xcvb vb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_vcas vcas vss 20f

* loop amplifier tail, on in pre-charge only. the switch sits in the drain, so the
* tail's large gate stays on vb and no charge is shared with the vb line at turn-on.
* 2/0.5 drops a few mV at 200 nA, and its small gate kicks vb little
xaen at pre_db atd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* parks the output mirror off, since its gate charge would hold it on into the hold
xaoffm apm pre_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* grounds the pair's source and well while off, since a floating well drifts
* and its gate charge would leak into the emitters
xaoffs at pre_db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 10x the vb diode, 200 nA for a 13 to 21 kHz loop crossing
xatail atd vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
* 60 um2 lvt pair, inputs at 0.5 to 0.75 V, well on its source for supply ripple
xainl ad1 n_l at at sky130_fd_pr__pfet_01v8_lvt w=10 l=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
xainr ad2 e_r at at sky130_fd_pr__pfet_01v8_lvt w=10 l=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
* l=20 mirrors at high overdrive, so their mismatch enters the offset at low gm
xald1 ad1 ad1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xald2 ad2 ad2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xasink va ad1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xamir apm ad2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xapd apm apm vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xasrc va apm vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* start-up, 135 nA pull-up on in pre-charge only
xsupu1 su1 pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsupu2 su2 pre_b su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsupu3 su3 pre_b su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsupu4 st pre_b su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 32x the nb diode, so st falls as soon as the units conduct
xsusense st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* long channel, acts on va behind the hold switch
xsupull va st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-down pull-up, outer half. l=4 keeps its leakage into the follower output
* low while it is off
xpduo vu pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* holds vu on the follower while pd is low
xpdvu vu pd_b vf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* vg follower tail and mirror, 8 nA from the vb line
xftail ft vb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 as=0.464 ad=0.464 ps=3.78 pd=3.78
* l=20 mirror for a low systematic offset
xfld fd1 fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xflm vf fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends fe_amp
