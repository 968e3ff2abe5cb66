# a locked corner given another supply here
include = "signoff/crest.limits.toml"

[[corner]]
name = "typ_0p90V_25C"
vdd  = 0.95
