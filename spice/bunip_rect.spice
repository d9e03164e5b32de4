* ============================================================================
* bunip_rect.spice          rectifier and replica, drawn as one cell
* ============================================================================

.include bunip_rect_res.spice
.include bunip_rect_iamp.spice
.include bunip_rect_cmp.spice
.include bunip_rect_core.spice
.include bunip_rect_famp.spice

.subckt bunip_rect VDD VSS LC VB TAP RECT REPL IBRECT

* bias, input and feedback network
xres    VDD    VSS    IBRECT nb     nc     pc     po     LC     sum    inv    bunip_rect_res

* inverting amplifier
xia     VDD    VSS    VB     sum    inv    IBRECT po     nb     pc     bunip_rect_iamp

* sign comparator
xcp     VDD    VSS    LC     VB     on1    on2    nb     bunip_rect_cmp

* followers, drain switches and sinks, main and replica
xcore   VDD    VSS    LC     inv    RECT   TAP    REPL   on1    on2    nb     s      s3     sr     s3r    bunip_rect_core

* follower amplifiers
xfa     VDD    VSS    s      s3     RECT   IBRECT nb     nc     bunip_rect_famp
xfr     VDD    VSS    sr     s3r    REPL   IBRECT nb     nc     bunip_rect_famp

.ends bunip_rect
