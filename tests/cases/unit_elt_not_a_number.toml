# ---------------------------------------------------------------------------
# unit_elt_not_a_number.toml : unit ELT table with a word for d
# ---------------------------------------------------------------------------

[unit_elt]
status         = "drawn"
lm             = 0.15
d              = "wide"
c              = 0.03
outer_cut_step = 0.085
strip          = 0.15
source_extent  = 0.285
