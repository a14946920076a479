# ---------------------------------------------------------------------------
# unit_elt_no_strip.toml : unit ELT table without the strip width
# ---------------------------------------------------------------------------

[unit_elt]
status        = "provisional"
lm            = 0.15
d             = 0.29
c             = 0.0
source_extent = 0.285
strip_gap     = 0.30
