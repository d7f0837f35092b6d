* level_down: 1.8 V control to the array supply, non-inverting
.subckt level_down in out vsup vss wp=2 wn=2

* input stage
* The 1.8 V swing sits on thin-oxide gates only. With in high the low-Vt PMOS
* sees +1.2 V to +1.6 V from gate to source and stays off.
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid in vsup vsup sky130_fd_pr__pfet_01v8_lvt w={max(0.42, wp/4)} l=0.35
+ ad={0.29*max(0.42, wp/4)} as={0.29*max(0.42, wp/4)}
+ pd={2*max(0.42, wp/4)+0.58} ps={2*max(0.42, wp/4)+0.58}

* output stage
* NMOS at L = 0.35 for the reverse short-channel effect, as in the row decoder
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp2 out mid vsup vsup sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends level_down
