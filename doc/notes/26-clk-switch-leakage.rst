Clock slowed by its off charge switch
=====================================

At the ff_hot_lv_rchigh crossing (ff, 1.62 V, 105 C, resistors and capacitors
high) the clock bench measured 20.5 kHz, against 30.5 kHz at ss with the same
supply, temperature and passives. The capacitor charged in 17.3 us but took
31.6 us to discharge. While the capacitor discharges, the charge switch xmps
(pfet_01v8_lvt, W 0.42 um, then L 0.35 um) is held off with its gate at VDD,
and the 0.25 uA source behind it lifts its source node to 1.55 V. The fast,
hot device still passed 0.11 uA into the capacitor (0.014 uA at ss), so the
discharge current fell to about 0.14 uA. Blanking then ended only after about
6.5 ms, and the damped bench gave no figure at that crossing.

xmps now has L 1 um. Its leakage there is 0.004 uA, the discharge takes
17.5 us, and the clock runs at 28.7 kHz at ff_hot_lv_rchigh and 48.1 kHz at
ff_hot_lv_rclow (33.1 kHz before). Blanking ends at 4.57 ms at
ff_hot_lv_rchigh, inside the damped bench's 5.2 ms allowance.
