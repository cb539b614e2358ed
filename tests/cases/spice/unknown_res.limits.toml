# ----------------------------------------------------------------------
# unknown_res.limits.toml   corner with a resistor state the kit lacks
# ----------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.8
temp    = 125
res     = "highest"
cap     = "high"
