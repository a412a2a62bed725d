include = "limits.toml"

[[spec]]
name = "startup_cm"
figure = "startup.cm_error_mv"
max = 10
unit = "mV"
about = "output common mode within 10 mV of VOCM after start-up"
