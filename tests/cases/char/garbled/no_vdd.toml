# no_vdd.toml    a corner without vdd

[[corner]]
name    = "typ"
process = "tt"
temp    = 25
