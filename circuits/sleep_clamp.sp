* sleep_clamp: holds one row line or output low while hold is high
.subckt sleep_clamp hold line vss
xn1 line hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sleep_clamp
