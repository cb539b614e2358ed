# ----------------------------------------------------------------------
# garbled.limits.toml       corner table cut off mid-entry
# ----------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt
vdd     = 1.8
