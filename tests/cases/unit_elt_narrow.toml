# ---------------------------------------------------------------------------
# unit_elt_narrow.toml : a unit ELT whose naive width lies below every bin
# ---------------------------------------------------------------------------
# The centre-line perimeter is 4 d + 4 Lm = 0.36 um, below the narrowest W bin.

[unit_elt]
status         = "drawn"
lm             = 0.05
d              = 0.04
c              = 0.0
strip          = 0.15
outer_cut_step = 0.0
source_extent  = 0.285
