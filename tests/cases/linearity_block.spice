* linearity_block.spice   a cut-down cdac6 as Magic extracts it
.subckt cdac6_slice B VIN VREFP VREFN D SAMPLE VDD VSS
C0 B VSS 1e-15
.ends cdac6_slice
.subckt cdac6 TOP VIN VREFP
+ VSS
X0 b[0] xs[0]_tgn VIN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=3.8 as=0.9 ps=3.8 w=1 l=0.5
X1 TOP b[0] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 TOP b[1] sky130_fd_pr__cap_mim_m3_1
+ l=5 w=5
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 TOP b[0] 2.7646e-15
Cw1 TOP VSS 1.0f
Cw2 b[1] VREFP 0.5e-15
Cw3 TOP b[0] 0.1e-15
R0 TOP VSS 1
.ends cdac6
