kit = "sky130A"

[stage1]
common_mode = 1.2

[stage1.device.input]
model = "nfet_01v8_lvt"
w = 8.0
l = 0.15
nf = 4

[stage1.device.load]
model = "pfet_01v8"
w = 8.0
l = 0.5
nf = 4

[stage1.resistor.follower]
model = "res_high_po_0p35"
l = 3.0

[stage1.capacitor.sense]
model = "cap_mim_m3_1"
w = 6.0
l = 6.0
