# limits of a library on a kit that is not this project's
kind = "cells"
kit  = "nokit"

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
