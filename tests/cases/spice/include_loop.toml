# ----------------------------------------------------------------------
# include_loop.toml         configuration that includes itself
# ----------------------------------------------------------------------

include = "tests/cases/spice/include_loop.toml"
