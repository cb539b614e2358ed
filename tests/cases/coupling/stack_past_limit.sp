* Test stand-in for the stacked coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* stack_past_limit.sp       7.05 % above its units, just past the limit
* ----------------------------------------------------------------------
* The units stand in as in stack_known.sp and give 3 pF. The plates
* hold 3.2115 pF, 7.05 % above them.

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C0      c0           c1           {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1
C0      c0           c1           {1e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_2

.subckt yanbal_mimstack_w10_l10_g2x5_ptap C_TOP C_BOTTOM VSS
R0      C_TOP        plate        1.2
C0      plate        C_BOTTOM     3.2115p
CT0     C_TOP        VSS          30f
CB0     C_BOTTOM     VSS          15f
.ends yanbal_mimstack_w10_l10_g2x5_ptap
