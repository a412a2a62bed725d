# A PTAT core configuration for the datasheet's tests; the test copies signoff/ptat.limits.toml beside it.
include = "signoff/ptat.limits.toml"

[[cell]]
name = "ptat"
layout = "build/gds/ptat.gds"
schematic = "views/ptat.spice"

[[bench]]
name = "dc"
deck = "build/benches/ptat_dc.spice"
