Open rectifier drain switch leaked
==================================

An open pfet_01v8_lvt drain switch passed 6.7 nA through the deselected follower into S at tt, a 0.18 mV static error that grows fast with temperature. The drain switches are nfet_01v8_lvt from VDD.
