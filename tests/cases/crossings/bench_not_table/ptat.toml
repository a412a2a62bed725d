# A PTAT core configuration whose benches are a list of names, not tables.
include = "signoff/ptat.limits.toml"
bench = ["dc", "tempco", "line", "startup"]
