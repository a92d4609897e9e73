# open_array.toml    an array that goes on to the next line

[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 25

[[spec]]
name = "row"
at   = {temp = [-40,
        125]}
