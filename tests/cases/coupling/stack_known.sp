* Test stand-in for the stacked coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* stack_known.sp            3.15 pF behind 1.2 ohm against 3 pF of units
* ----------------------------------------------------------------------
* A cap_mim_m3_1 unit stands in as 2 fF/um2 of its drawn area and a
* cap_mim_m3_2 unit as 1 fF/um2, so the 10 units of each give 3 pF.
* The plates hold 3.15 pF behind 1.2 ohm on the top plate, 5 % above
* the units. The top plate has 30 fF to VSS and the bottom plate 15 fF.

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C0      c0           c1           {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1
C0      c0           c1           {1e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_2

.subckt yanbal_mimstack_w10_l10_g2x5_ptap C_TOP C_BOTTOM VSS
R0      C_TOP        plate        1.2
C0      plate        C_BOTTOM     3.15p
CT0     C_TOP        VSS          30f
CB0     C_BOTTOM     VSS          15f
.ends yanbal_mimstack_w10_l10_g2x5_ptap
