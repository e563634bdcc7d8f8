include = "tests/cases/datasheet/rx.limits.toml"

[library]
cells = ["lna", "tia"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "lna"
layout = "build/gds/lna.gds"

[[spec]]
name = "headroom"
figure = "tia_loop.headroom_mv"
min = 50
unit = "mV"
