Comparator offset 1.1 mV
========================

The first comparator converted its differential first stage to one output through a PMOS and NMOS mirror after a first-stage gain of only about 3.7, so the second stage's current mismatch reached the input almost undivided. Its offset was 1.1 mV sigma over 24 seeds at tt, and the trip bench read a trip sigma of 2.2 mV against the 2 mV row. A mirror-loaded first stage with stacked 8/20 loads and a common-source second stage brought the comparator to 0.37 mV sigma over the same seeds (measured before its hysteresis was removed, note 15). The sign-off run then read 1.62 mV of trip sigma over 30 samples at tt.
