# text_vdd.toml    a vdd that is no number

[[corner]]
name    = "typ"
process = "tt"
vdd     = "high"
temp    = 25
