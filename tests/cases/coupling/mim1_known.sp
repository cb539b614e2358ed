* Test stand-in for the cap_mim_m3_1 coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* mim1_known.sp             4.2 pF behind 1 ohm against 4 pF of units
* ----------------------------------------------------------------------
* A kit unit stands in as 2 fF/um2 of its drawn area, so the 20 units
* of 10 um give 4 pF. The plates hold 4.2 pF behind 1 ohm on the top
* plate, 5 % above the units. The top plate has 40 fF to VSS and the
* bottom plate 120 fF.

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C0      c0           c1           {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt yanbal_mim_w10_l10_g4x5_u20_ptap C_TOP C_BOTTOM VSS
R0      C_TOP        plate        1.0
C0      plate        C_BOTTOM     4.2p
CT0     C_TOP        VSS          40f
CB0     C_BOTTOM     VSS          120f
.ends yanbal_mim_w10_l10_g4x5_u20_ptap
