* A stand-in for the VCO whose ring nodes carry known capacitors, for the node-capacitance test; hand-written.
* Each stage holds a pair device, a diode load and a tail under the names that the hand calculation reads.
.subckt known_stage outp outn vctrl vdd vss
xm1 outn outp tail vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xm3 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
xm5 tail vctrl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
cpos outp vss 1p
cneg outn vss 1p
.ends
.subckt vco vctrl ibias out vdd vss
x1 s1p s1n vctrl vdd vss known_stage
x2 s2p s2n vctrl vdd vss known_stage
x3 s3p s3n vctrl vdd vss known_stage
x4 s4p s4n vctrl vdd vss known_stage
x5 s5p s5n vctrl vdd vss known_stage
ccross s1p s1n 0.25p
rout out vss 1meg
rbias ibias vss 1meg
.ends
