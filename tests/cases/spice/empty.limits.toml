# ----------------------------------------------------------------------
# empty.limits.toml         limits file without any key
# ----------------------------------------------------------------------
