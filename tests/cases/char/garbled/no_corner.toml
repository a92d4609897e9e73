# no_corner.toml    no corner at all

kind = "cells"
kit  = "ihp-sg13g2"
