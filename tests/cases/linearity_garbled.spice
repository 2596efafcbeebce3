* linearity_garbled.spice   a capacitor card that lost its value
.subckt cdac6 TOP VIN VREFP VSS
X1 TOP b[0] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 TOP b[0] 2.7646e-15
Cw1 TOP VSS 1.0.0e-15
.ends cdac6
