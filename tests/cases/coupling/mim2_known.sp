* Test stand-in for the cap_mim_m3_2 coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* mim2_known.sp             4.1 pF behind 0.8 ohm against 4 pF of units
* ----------------------------------------------------------------------
* A kit unit stands in as 2 fF/um2 of its drawn area, so the 20 units
* of 10 um give 4 pF. The plates hold 4.1 pF behind 0.8 ohm on the top
* plate, 2.5 % above the units. The top plate has 20 fF to VSS and the
* bottom plate 40 fF.

.subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1
C0      c0           c1           {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_2

.subckt yanbal_mim2_w10_l10_g4x5_ptap C_TOP C_BOTTOM VSS
R0      C_TOP        plate        0.8
C0      plate        C_BOTTOM     4.1p
CT0     C_TOP        VSS          20f
CB0     C_BOTTOM     VSS          40f
.ends yanbal_mim2_w10_l10_g4x5_ptap
