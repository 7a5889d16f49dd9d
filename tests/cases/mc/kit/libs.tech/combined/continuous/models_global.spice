* global parameters of a made-up kit, in the sky130 files' form
.param
+ sw_tox_lv_mc = 0
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0
+ sw_pw_rs_mc = 1

*    statistics{
*       process{
*          vary sw_tox_lv_mc             dist=gauss   std=0.375e-10*process_mc_factor
*          vary sw_polycd                dist=gauss   std=1.5e-9*process_mc_factor
*          vary sw_nw_rs_mult            dist=lnorm   std=0.12*process_mc_factor
*          vary sw_pw_rs_mc              dist=gauss   std=6.6*process_mc_factor       percent=yes
*          vary sw_nldd                  dist=gauss   std=2.5*process_mc_factor       percent=yes
*          vary sw_vth0_sky130_fd_pr__nfet_01v8_mc          dist=gauss   std=0.006*process_mc_factor
*       }
*    }
