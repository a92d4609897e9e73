# header.toml    a table header that is not closed

[[corner]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 25
