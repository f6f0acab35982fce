* vco topology with a size placeholder in angle brackets on each device
.subckt vco_stage inp inn outp outn vctrl vdd vss
xm1 outn inp tail vss <pair>
xm2 outp inn tail vss <pair>
xm3 outn outn vdd vdd <load>
xm4 outp outp vdd vdd <load>
xm5 tail vctrl vss vss <tail>
.ends
.subckt vco_buffer inp inn ibias out vdd vss
xm1 ibias ibias vss vss <bias>
xm2 tail ibias vss vss <buffer_tail>
xm3 left inp tail vss <buffer_pair>
xm4 right inn tail vss <buffer_pair>
xm5 left left vdd vdd <buffer_load>
xm6 right right vdd vdd <buffer_load>
xm7 amp left vdd vdd <buffer_load>
xm8 sink right vdd vdd <buffer_load>
xm9 sink sink vss vss <buffer_mirror>
xm10 amp sink vss vss <buffer_mirror>
xm11 mid amp vss vss <first_n>
xm12 mid amp vdd vdd <first_p>
xm13 out mid vss vss <second_n>
xm14 out mid vdd vdd <second_p>
.ends
.subckt vco vctrl ibias out vdd vss
x1 s5n s5p s1p s1n vctrl vdd vss vco_stage
x2 s1p s1n s2p s2n vctrl vdd vss vco_stage
x3 s2p s2n s3p s3n vctrl vdd vss vco_stage
x4 s3p s3n s4p s4n vctrl vdd vss vco_stage
x5 s4p s4n s5p s5n vctrl vdd vss vco_stage
x6 s5p s5n ibias out vdd vss vco_buffer
.ends
