* ============================================================================
* stab_sweep_bench.spice    bench of the known loop, gain as its parameter
* ============================================================================

.param gain=1

xamp inn out known_amp_k
