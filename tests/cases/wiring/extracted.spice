* Extracted-netlist excerpt for the wiring allowance tests; hand-written, values chosen to add up simply.
.subckt vco vctrl ibias out vdd vss
C0 s1p vss 1.5f
C1 s1n vss 1.5f
C2 s1p s1n 0.5f
C3 s2p vss 2f
C4 s2n vss 2f
C5 s3p vss 2e-15
C6 s3n vss 2e-15
C7 s4p vss 2f
C8 s4n vss 2f
C9 s5p vss 6f
C10 s5n vss 6f
C11 vctrl vss 10f
C12 s5p
+ vdd 1f
C13 s2p s3n 1f
C14 s3p s4p 1f
.ends
