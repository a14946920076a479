# ---------------------------------------------------------------------------
# unit_elt_narrow.toml : a unit ELT whose naive width lies below every bin
# ---------------------------------------------------------------------------

[unit_elt]
status         = "drawn"
lm             = 0.15
d              = 0.04
c              = 0.0
strip          = 0.40
outer_cut_step = 0.0
source_extent  = 0.285
strip_gap      = 0.55
