# ============================================================================
# characteristics.toml      rows for the datasheet table's tests
# ============================================================================

kind = "models"

[[spec]]
name   = "amplitude"
figure = "osc.amp_mv"
min    = 270
max    = 330
unit   = "mV"

[[spec]]
name   = "loop_off"
figure = "out.i_off_ma"
max    = 0.44
unit   = "mA"
