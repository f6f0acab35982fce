* vco topology with a size placeholder in angle brackets on each device
.subckt vco_stage inp inn outp outn vctrl vdd vss
xm1 outn inp tail vss <pair>
xm2 outp inn tail vss <pair>
xm3 outn outn vdd vdd <load>
xm4 outp outp vdd vdd <load>
xm5 tail vctrl vss vss <tail>
.ends
.subckt vco_buffer inp inn ibias vctrl clk vdd vss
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
xm11 mid amp starve vss <first_n>
xm12 mid amp vdd vdd <first_p>
xm13 clk mid vss vss <clock_n>
xm14 clk mid vdd vdd <clock_p>
xm15 starve ibias vss vss <buffer_starve>
xm16 tail vctrl vss vss <buffer_follow>
xm17 starve vctrl vss vss <starve_follow>
.ends
.subckt vco_divider clk out vdd vss
xm1 x1 x2 stack1 vss <nand_n>
xm2 stack1 x4 vss vss <nand_n>
xm3 x1 x2 vdd vdd <nand_p>
xm4 x1 x4 vdd vdd <nand_p>
xm5 x2 x1 stack2 vss <nand_n>
xm6 stack2 clk vss vss <nand_n>
xm7 x2 x1 vdd vdd <nand_p>
xm8 x2 clk vdd vdd <nand_p>
xm9 x3 x4 stack3_upper vss <nand_n>
xm10 stack3_upper x2 stack3_lower vss <nand_n>
xm11 stack3_lower clk vss vss <nand_n>
xm12 x3 x4 vdd vdd <nand_p>
xm13 x3 x2 vdd vdd <nand_p>
xm14 x3 clk vdd vdd <nand_p>
xm15 x4 x3 stack4 vss <nand_n>
xm16 stack4 qb vss vss <nand_n>
xm17 x4 x3 vdd vdd <nand_p>
xm18 x4 qb vdd vdd <nand_p>
xm19 q qb stack5 vss <nand_n>
xm20 stack5 x2 vss vss <nand_n>
xm21 q qb vdd vdd <nand_p>
xm22 q x2 vdd vdd <nand_p>
xm23 qb q stack6 vss <nand_n>
xm24 stack6 x3 vss vss <nand_n>
xm25 qb q vdd vdd <nand_p>
xm26 qb x3 vdd vdd <nand_p>
xm27 out q vss vss <out_n>
xm28 out q vdd vdd <out_p>
.ends
.subckt vco vctrl ibias out vdd vss
x1 s5n s5p s1p s1n vctrl vdd vss vco_stage
x2 s1p s1n s2p s2n vctrl vdd vss vco_stage
x3 s2p s2n s3p s3n vctrl vdd vss vco_stage
x4 s3p s3n s4p s4n vctrl vdd vss vco_stage
x5 s4p s4n s5p s5n vctrl vdd vss vco_stage
x6 s5p s5n ibias vctrl clk vdd vss vco_buffer
x7 clk out vdd vss vco_divider
.ends
