# ----------------------------------------------------------------------
# unknown_process.limits.toml   corner of a process the kit lacks
# ----------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "xx_hot"
process = "xx"
vdd     = 1.8
temp    = 125
