* ============================================================================
* trip_circuit_no_envelope.spice  a trip circuit whose envelope source is gone
* ============================================================================

vlev  levs  vb pwl(0 0 100u 0.3)
rlev  levs  lev 1k
rene  env   0  1meg
