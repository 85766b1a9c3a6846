* Test input written for wavestc's length tests: two inverters, the second driving Y.
* XN2 has its source on Y, so it is not a drain-side candidate; XP1 drives the inner node.
.subckt pair A VGND VNB VPB VPWR Y
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN2 VGND mid Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN3 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=0.15
.ends
