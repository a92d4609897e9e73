# ----------------------------------------------------------------------------
# limits.toml    one corner for the characteriser's tests
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 25

[[spec]]
name   = "unused"
figure = "bench.figure"
max    = 1
at     = {temp = [-40, 125], cload = ["1p", "4p"]}
about  = "a row the reader passes over"
