* two-cell netlist with wiring capacitors
.subckt other a b
C0 gp VSS 9f
.ends other
.subckt irisum_int1 VDDA VSS gp gn
X0 gp s sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 gp VSS 1.5e-14
Cw1 s gp 2f
Cw2 gn VSS
+ 3.0e-15
Cw3 s VSS 500a
Cw4 gp gp 1f
.ends irisum_int1
