* ============================================================================
* stab_loop_bench.spice     bench of the known loop
* ============================================================================

.param gain=1

xamp inn out known_amp
