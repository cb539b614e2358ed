# ----------------------------------------------------------------------
# corner_twice.toml         configuration naming an included corner again
# ----------------------------------------------------------------------

include = "signoff/lna.limits.toml"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.71
temp    = 27
