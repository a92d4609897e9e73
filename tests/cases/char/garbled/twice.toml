# twice.toml    the same corner twice

[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "typ"
process = "ss"
vdd     = 1.08
temp    = 125
