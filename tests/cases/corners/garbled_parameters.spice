* ----------------------------------------------------------------------
* garbled_parameters.spice  corner parameters with broken values
* ----------------------------------------------------------------------

.param sw_cap_mim_ca = {2e-15+corner_factor*} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07*corner_factor+9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
.param sw_poly_head_res = {1.0+corner_factor*0.125}
.param sw_poly_head_res = {1.0+corner_factor*-0.125}
.param tc1sky130_fd_pr__res_generic_pobody= 0.514e-3 + 1e-4
