# Case ring for the sizing chain's tests, not a design of the project; the stage devices are chosen to span the search grid.
kit = "sky130"
cell = "vco"
vdd = 1.8
ibias_ua = 1.0

# The reference's current at each corner, as a share of ibias_ua, until the reference itself is sized
[ibias_factor]
tt = 1.0
ss_cold = 0.65
ss_hot = 1.05
ff_cold = 1.05
ff_hot = 1.6

# STAGE
[device.pair]
cell = "vco_stage"
model = "nfet_01v8"
w = 8.0
l = 0.3
nf = 4

[device.load]
cell = "vco_stage"
model = "pfet_01v8"
w = 3.0
l = 0.15
nf = 1

[device.tail]
cell = "vco_stage"
model = "nfet_01v8"
w = 1.0
l = 4.0
nf = 1

# BUFFER
[device.bias]
cell = "vco_buffer"
model = "nfet_01v8"
w = 2.0
l = 1.0
nf = 1

[device.buffer_tail]
cell = "vco_buffer"
model = "nfet_01v8"
w = 0.42
l = 2.0
nf = 1

[device.buffer_follow]
cell = "vco_buffer"
model = "nfet_01v8"
w = 2.0
l = 4.0
nf = 2

[device.buffer_pair]
cell = "vco_buffer"
model = "nfet_01v8"
w = 6.0
l = 0.5
nf = 3

[device.buffer_load]
cell = "vco_buffer"
model = "pfet_01v8"
w = 4.0
l = 0.3
nf = 2

[device.buffer_mirror]
cell = "vco_buffer"
model = "nfet_01v8"
w = 1.0
l = 1.0
nf = 1

[device.first_n]
cell = "vco_buffer"
model = "nfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.first_p]
cell = "vco_buffer"
model = "pfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.buffer_starve]
cell = "vco_buffer"
model = "nfet_01v8"
w = 0.42
l = 2.0
nf = 1

[device.starve_follow]
cell = "vco_buffer"
model = "nfet_01v8"
w = 1.0
l = 4.0
nf = 1

[device.clock_n]
cell = "vco_buffer"
model = "nfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.clock_p]
cell = "vco_buffer"
model = "pfet_01v8"
w = 0.42
l = 0.15
nf = 1

# DIVIDER
[device.nand_n]
cell = "vco_divider"
model = "nfet_01v8"
w = 0.84
l = 0.15
nf = 1

[device.nand_p]
cell = "vco_divider"
model = "pfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.out_n]
cell = "vco_divider"
model = "nfet_01v8"
w = 0.42
l = 0.15
nf = 1

[device.out_p]
cell = "vco_divider"
model = "pfet_01v8"
w = 0.84
l = 0.15
nf = 1
