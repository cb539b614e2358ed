# ----------------------------------------------------------------------
# missing_include.toml      configuration including an absent file
# ----------------------------------------------------------------------

include = "tests/cases/spice/absent.limits.toml"
