* Extracted-netlist excerpt with an unreadable capacitor value; hand-written.
.subckt vco vctrl ibias out vdd vss
C0 s1p vss one_femto
.ends
