# open_string.toml    a string that is not closed

[[corner]]
name    = "typ
process = "tt"
vdd     = 1.2
temp    = 25
