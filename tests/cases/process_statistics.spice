* aproscal test case: the form of the kit's commented process statistics
* block (models_global.spice), written for ProcessDrawTest; values chosen
* for the test, not the kit's.
.param
+ sw_tox_lv_mc = 0
+ sw_vth0_demo_mc = 0
.param sw_polycd = {0.0+corner_factor*0.0}
.subckt demo d g s b
.param l = 1 w = 1
+ swx_local = 3
.ends demo
*    statistics{
*       process{
*          vary sw_tox_lv_mc             dist=gauss   std=0.375e-10*process_mc_factor
*          vary sw_li_cap                dist=lnorm   std=0.1*process_mc_factor
*          vary sw_nsd_pw_cj             dist=gauss   std=2.5*process_mc_factor       percent=yes
*          vary SW_VTH0_DEMO_MC          dist=gauss   std=0.006
*       }
*    }
* vary sw_after_block dist=gauss std=1
