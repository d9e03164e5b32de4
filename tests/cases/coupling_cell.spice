* ============================================================================
* coupling_cell.spice       flat stand-in for an extracted bunip_rect
* ============================================================================
* SUM is 1 pF to ground with 2 fF from ON1, drawn as two capacitors; other
* capacitors on ON1 or SUM must stay.

.subckt bunip_rect on1 sum
cg      sum     0       1p
rg      sum     0       1e15
Cw0     on1     sum     1.5e-15
Cw1     sum     on1     0.5f
Cw2     on1     0       3f
.ends bunip_rect
