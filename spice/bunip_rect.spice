* ============================================================================
* bunip_rect.spice          rectifier and replica, leaves and wiring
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

* wiring between the leaves
cw_s    s      VSS    30f    $ wire estimate, core to follower amplifier
cw_s3   s3     VSS    30f    $ wire estimate, core to follower amplifier
cw_sr   sr     VSS    30f    $ wire estimate, core to replica amplifier
cw_s3r  s3r    VSS    30f    $ wire estimate, core to replica amplifier
cw_sum  sum    VSS    20f    $ wire estimate, resistors to amplifier
cw_inv  inv    VSS    30f    $ wire estimate, amplifier to core and resistors
cw_on1  on1    VSS    30f    $ wire estimate, comparator to core
cw_on2  on2    VSS    30f    $ wire estimate, comparator to core

.ends bunip_rect
