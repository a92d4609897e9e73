# no_equals.toml    a corner line without =

[[corner]]
name    = "typ"
process = "tt"
vdd     1.2
temp    = 25
