kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "s11"
figure = "lna_match.s11_db"
max = -8
unit = "dB"
