# ---------------------------------------------------------------------------
# unit_elt_odd_side.toml : a unit ELT whose half inner side is off the grid
# ---------------------------------------------------------------------------

[unit_elt]
status         = "drawn"
lm             = 0.15
d              = 0.285
c              = 0.03
strip          = 0.15
outer_cut_step = 0.085
source_extent  = 0.285

[layout]
licon            = 0.17
licon_gate_space = 0.055
gate_pad_space   = 0.19
poly_enclosure   = 0.08
npc_enclosure    = 0.10
guard_space      = 0.27
guard_width      = 0.29
implant_margin   = 0.125
