# A PTAT core configuration cut off inside a table header.
include = "signoff/ptat.limits.toml"

[[bench
name = "dc"
