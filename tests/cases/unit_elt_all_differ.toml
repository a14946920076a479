# ---------------------------------------------------------------------------
# unit_elt_all_differ.toml : a unit ELT whose dimensions all differ
# ---------------------------------------------------------------------------

[unit_elt]
status         = "drawn"
lm             = 0.20
d              = 0.36
c              = 0.045
strip          = 0.17
outer_cut_step = 0.105
source_extent  = 0.31

[layout]
licon            = 0.17
licon_gate_space = 0.055
gate_pad_space   = 0.19
poly_enclosure   = 0.08
npc_enclosure    = 0.10
guard_space      = 0.27
guard_width      = 0.29
implant_margin   = 0.125
