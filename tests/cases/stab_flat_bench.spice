* ============================================================================
* stab_flat_bench.spice     bench of the flat known parent
* ============================================================================

xtop inn out known_top
