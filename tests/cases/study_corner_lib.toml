# the locked corners, one given its Liberty here
include = "signoff/crest.limits.toml"

[[corner]]
name = "typ_0p90V_25C"
lib  = ["lib/typ_0p90V_25C/crest.lib"]
