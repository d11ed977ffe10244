* weak_cell_macro.spice   bit cells around word 21 for the weak-cell finder
.subckt sram64x4 CLK CS WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DOUT0 DOUT1 VPWR VGND
X1 xcore_xs0_x1_bl1 xcore_wl5 xcore_xs0_x1_q5_1 VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.15518 ps=1.25 w=0.42 l=0.15
X2 xcore_xs0_x1_qb5_1 xcore_wl5 xcore_xs0_x1_blb1 VGND sky130_fd_pr__nfet_01v8 ad=0.15518 pd=1.25 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 xcore_xs0_x1_q5_1 xcore_xs0_x1_qb5_1 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.15518 pd=1.25 as=0.14365 ps=1.185 w=0.845 l=0.15
X4 VGND xcore_xs0_x1_q5_1 xcore_xs0_x1_qb5_1 VGND sky130_fd_pr__nfet_01v8
+ ad=0.14365 pd=1.185 as=0.15518 ps=1.25 w=0.845 l=0.15
X5 xcore_xs0_x1_q5_1 xcore_xs0_x1_qb5_1 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1512 pd=1.56 as=0.0588 ps=0.7 w=0.42 l=0.21
X6 VPWR xcore_xs0_x1_q5_1 xcore_xs0_x1_qb5_1 VPWR sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1512 ps=1.56 w=0.42 l=0.21
X7 xcore_xs0_x1_bl1 xcore_wl4 xcore_xs0_x1_q4_1 VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.15518 ps=1.25 w=0.42 l=0.15
X8 xcore_xs0_x1_q5_0 xcore_wl5 xcore_xs0_x1_bl0 VGND sky130_fd_pr__nfet_01v8 ad=0.15518 pd=1.25 as=0.1113 ps=1.37 w=0.42 l=0.15
X9 xcore_xs0_x1_q5_1 xcore_xs0_x1_qb5_1 VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.15518 pd=1.25 as=0.14365 ps=1.185 w=0.36 l=0.15
X10 xcore_xs0_x1_bl1 xcore_csel1 xcore_dl1 VGND sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X11 xcore_xs0_x1_xsa_tail sae VGND VGND sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=1
X12 VPWR sae xcore_xs0_x1_xsa_sp VPWR sky130_fd_pr__pfet_01v8 ad=0.1197 pd=0.99 as=0.1722 ps=1.66 w=0.42 l=0.15
X13 VGND sae xcore_xs0_x0_xsa_tail VGND sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=1
X14 sae xsab_a_27_47 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
C1 VGND xcore_xs0_x1_bl1 1.5e-15
C2 xcore_xs0_x1_bl1 xcore_dl1 2.5e-16
C3 xcore_dl1 VPWR 1f
C4 xcore_wl5 xcore_xs0_x1_blb1 3e-16
.ends sram64x4
