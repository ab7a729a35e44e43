.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm vbn vbp vcp

* tail, six units for 150 nA and 1 uS per input at ss_cold
xtail0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair, lvt in its own well for a 0.55 to 0.8 V input level, w/l=8 for
* weak inversion and 1.3 uS at ss_cold
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* every ratio is made of separate equal units, because fets of other widths differ
* in threshold enough to move a ratio by 50 %
* fixed sinks, three units for 75 nA, l=8 for output resistance
xsinkn0 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsinkn1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsinkn2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsinkp0 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsinkp1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsinkp2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* cmfb sinks, one unit each for 25 nA
xcmsinkn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmsinkp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* nmos cascodes on vcm, wide so 0.17 V is left across the sinks
xcasnn outn vcm foldn vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcasnp outp vcm foldp vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* pmos sources, one unit each for 25 nA
xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pmos cascodes, denser than the vcp diode for 0.13 to 0.22 V across the sources
xcaspn outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcaspp outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cmfb pairs
* two stacked units for 12.5 nA each
xcmtailp1 cmtp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmtailp2 cmtp vbp cmtp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmtailn1 cmtn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmtailn2 cmtn vbp cmtn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* small lvt pairs, output load kept low
xcmsp vss cmsp cmtp cmtp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmrp cmfb vcm cmtp cmtp sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmsn vss cmsn cmtn cmtn sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmrn cmfb vcm cmtn cmtn sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* cmfb diode, two stacked units so each sink carries twice its current
xcmdiode1 cmfb cmfb cmd1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmdiode2 cmd1 cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends ota
