# ---------------------------------------------------------------------------
# unit_elt_no_strip.toml : unit ELT table without the strip width
# ---------------------------------------------------------------------------

[unit_elt]
status         = "drawn"
lm             = 0.15
d              = 0.28
c              = 0.03
outer_cut_step = 0.085
source_extent  = 0.285
