* ============================================================================
* bunip_rect_core.spice     matched followers, drain switches and sinks
* ============================================================================

.subckt bunip_rect_core VDD VSS LC INV RECT TAP REPL ON1 ON2 NB S S3 SR S3R

* switch followers
xm1     d1     LC     S      VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ 300 um2, 0.25 mV against xm3
xm2     d2     INV    S      VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ 300 um2, 0.25 mV against xm3
xm3     d3     RECT   S3     VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ 300 um2

* drain switches
* NMOS switches hold a closed drain at VDD - Vgs rather than VDD, which halves the charge an
* opened follower dumps into S at each handover.
xw1     VDD    ON1    d1     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ lvt for drain headroom
xw2     VDD    ON2    d2     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ lvt for drain headroom
xw3     VDD    VDD    d3     VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ always closed, drain level as xm1

* replica followers
xm1r    d1r    TAP    SR     VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ as xm1
xm2r    d2r    VSS    SR     VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ as xm2, held off
xm3r    d3r    REPL   S3R    VSS    sky130_fd_pr__nfet_01v8     w=30    l=10   ad=8.7    as=8.7    pd=60.58  ps=60.58 $ as xm3

* replica drain switches
xw1r    VDD    VDD    d1r    VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ as xw1, held closed
xw2r    VDD    VSS    d2r    VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ as xw2, held open
xw3r    VDD    VDD    d3r    VSS    sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58 $ as xw3

* follower sinks
* One array of eight 100 um2 units, two a sink, 0.32 % sigma between sinks.
xk1a    S      NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk1b    S      NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3a    S3     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3b    S3     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk1ra   SR     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk1rb   SR     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3ra   S3R    NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit
xk3rb   S3R    NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ 1 uA unit

.ends bunip_rect_core
