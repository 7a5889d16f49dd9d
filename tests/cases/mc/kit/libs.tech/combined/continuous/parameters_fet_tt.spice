* process parameters of a made-up kit, in the sky130 files' form
.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_nw_rs_mult = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.12,1))
.param sw_nldd = {1.0+corner_factor*0.25} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,2)
