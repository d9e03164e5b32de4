* ============================================================================
* bunip_rect_res.spice      rectifier resistors, capacitors and local bias
* ============================================================================

.subckt bunip_rect_res VDD VSS IBRECT NB NC PC PO LC SUM INV

* local bias
xpref   IBRECT IBRECT VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=36    l=8    ad=10.44  as=10.44  pd=72.58  ps=72.58 $ 4 uA, Vov 0.2 V
xpnb    NB     IBRECT VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=18    l=8    ad=5.22   as=5.22   pd=36.58  ps=36.58 $ 2 uA
xnbd1   NB     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ sink unit, 1 uA
xnbd2   NB     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=5     l=20   ad=1.45   as=1.45   pd=10.58  ps=10.58 $ sink unit, 1 uA
xpnc    NC     IBRECT VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4.5   l=8    ad=1.305  as=1.305  pd=9.58   ps=9.58 $ 0.5 uA
xncd    NC     NC     VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.7   l=20   ad=0.203  as=0.203  pd=1.98   ps=1.98 $ fold nodes near 0.34 V
xnpc    PC     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58   ps=5.58 $ 0.5 uA
xpcd    PC     PC     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=3     l=20   ad=0.87   as=0.87   pd=6.58   ps=6.58 $ fold nodes near VDD - 0.35 V
xnpo    PO     NB     VSS    VSS    sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58   ps=5.58 $ 0.5 uA
xpod    PO     PO     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=10    l=4    ad=2.9    as=2.9    pd=20.58  ps=20.58 $ low Vov for the INV source

* input and feedback resistors
* Eight equal segments each, to be interleaved. Equal MIM caps across both keep the loop flat
* against the 2 pF at sum and cut the gain error that this capacitance would cause at 20 kHz.
xri1    LC     ri1    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252 $ 252 kohm, 2 Mohm in all
xri2    ri1    ri2    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri3    ri2    ri3    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri4    ri3    ri4    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri5    ri4    ri5    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri6    ri5    ri6    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri7    ri6    ri7    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xri8    ri7    SUM    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf1    SUM    rf1    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252 $ 252 kohm, 2 Mohm in all
xrf2    rf1    rf2    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf3    rf2    rf3    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf4    rf3    rf4    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf5    rf4    rf5    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf6    rf5    rf6    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf7    rf6    rf7    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xrf8    rf7    INV    VSS           sky130_fd_pr__res_high_po   w=0.35  l=252
xcin    SUM    LC                   sky130_fd_pr__cap_mim_m3_1  w=55    l=55 $ 6 pF
xcf     SUM    INV                  sky130_fd_pr__cap_mim_m3_1  w=55    l=55 $ 6 pF, as xcin

.ends bunip_rect_res
