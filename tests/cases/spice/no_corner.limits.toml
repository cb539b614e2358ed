# ----------------------------------------------------------------------
# no_corner.limits.toml     empty corner list
# ----------------------------------------------------------------------

kind   = "analog"
kit    = "sky130"
corner = []
