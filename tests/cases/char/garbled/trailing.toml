# trailing.toml    text after a value

[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2 volts
temp    = 25
