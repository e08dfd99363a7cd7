.subckt blk_half d g s
xa d g m s sky130_fd_pr__nfet_01v8 w=4 l=20
xb m g s s sky130_fd_pr__nfet_01v8
+ w=4 l=20
.ends

.subckt blk vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xu1 out in vss blk_half
xu2 out in vss blk_half
xc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends blk
