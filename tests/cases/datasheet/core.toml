include = "tests/cases/datasheet/core.limits.toml"

[library]
cells = ["lna"]
layout = "build/gds/lna.gds"
schematic = "spice/{cell}.spice"
