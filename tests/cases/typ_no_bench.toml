include = "signoff/noaquad.limits.toml"

[library]
cells = ["bias"]
schematic = "build/xschem/{cell}.spice"
name = "not_a_bench"
