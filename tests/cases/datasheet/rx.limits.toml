kind = "models"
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
name = "gain"
figure = "chain.gain_db"
min = 25
unit = "dB"

[[spec]]
name = "s11"
figure = "lna_sp.s11_db"
max = -8
unit = "dB"

[[spec]]
name = "current"
figure = "chain.idd_ma"
max = 20
unit = "mA"
corners = ["tt"]
reason = "bounded at the typical corner alone"

[[spec]]
name = "imbalance"
figure = "lna_ac.imbalance_db"
max = 1
unit = "dB"
samples = 3
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name = "nf"
figure = "model.nf_db"
max = 9
unit = "dB"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -18
unit = "dBm"

[[spec]]
name = "margin"
figure = "tia_loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "gain_stretch"
figure = "chain.gain_db"
min = 35
unit = "dB"
corners = ["tt"]
reason = "the stretch goal is set at the typical corner"
stretch = true

[[spec]]
name = "lna_gain"
figure = "model.lna_gain_db"
unit = "dB"
stretch = true
