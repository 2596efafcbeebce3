* stress_standin.spice: two stand-in transistors for the stress figure
* Each device is a resistor network under a kit model name, so its
* terminal voltages are set by the deck's sources alone.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d s 1meg
r2 g s 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c1 c2 w=1 l=1
c1 c1 c2 50f
.ends
.subckt standin A B C VSS
XFIRST A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSECOND C VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XCAP A C sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
