* ============================================================================
* stab_loop_bench.spice     bench of the known loop
* ============================================================================

xamp inn out known_amp
