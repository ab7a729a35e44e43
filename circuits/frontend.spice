.subckt frontend vdd vss pre pd run bs phi2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 e_l e_r ib1 ib2
xcore vdd vss vg va vf hold hold_b pre_db gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7 gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7
+ n_l e_l e_r nb ft fd1 ib1 ib2 vu pd_b fe
xamp vdd vss pre_d pre_db pre_b n_l e_r va nb vcas ft fd1 vf vu pd_b fe_amp
xroute vdd vss pre pd run bs phi2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcas gl0 gl1 gl2 gl3 gl4 gl5 gl6 gl7
+ gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 swap pre_d pre_db pre_b hold hold_b pd_b fe_route

* estimated wire loads between the core and its drivers
cw_va va vss 5f
cw_vf vf vss 5f
cw_vu vu vss 3f
cw_pd_b pd_b vss 5f
cw_gl0 gl0 vss 3f
cw_gl1 gl1 vss 3f
cw_gl2 gl2 vss 3f
cw_gl3 gl3 vss 3f
cw_gl4 gl4 vss 3f
cw_gl5 gl5 vss 3f
cw_gl6 gl6 vss 3f
cw_gl7 gl7 vss 3f
cw_gr0 gr0 vss 3f
cw_gr1 gr1 vss 3f
cw_gr2 gr2 vss 3f
cw_gr3 gr3 vss 3f
cw_gr4 gr4 vss 3f
cw_gr5 gr5 vss 3f
cw_gr6 gr6 vss 3f
cw_gr7 gr7 vss 3f
.ends frontend
