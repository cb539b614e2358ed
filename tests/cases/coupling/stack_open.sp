* Test stand-in for the stacked coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* stack_open.sp             bottom plate cut from the top plate
* ----------------------------------------------------------------------
* Each plate sees only VSS, so the array holds no capacitance and the
* figures per pF divide by it.

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C0      c0           c1           {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1
C0      c0           c1           {1e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_2

.subckt yanbal_mimstack_w10_l10_g2x5_ptap C_TOP C_BOTTOM VSS
CT0     C_TOP        VSS          30f
CB0     C_BOTTOM     VSS          15f
.ends yanbal_mimstack_w10_l10_g2x5_ptap
