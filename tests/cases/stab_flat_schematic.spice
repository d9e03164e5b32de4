* ============================================================================
* stab_flat_schematic.spice schematic of the flat known parent
* ============================================================================

.subckt known_top inn out
xa inn out known_amp
rf out inn 10k
rg inn 0 10k
.ends known_top
