Clock oscillator thresholds unstable and slow to simulate
=========================================================

The first clock used a current-starved Schmitt trigger. Its header and footer nodes kept their charge from cycle to cycle, so the switching thresholds wandered between 0.33 V and 0.66 V and 1.42 V and 1.60 V, and each edge took about 400 Newton iterations. The whole channel bench did not finish in 30 minutes at tt. The oscillator now compares the capacitor with a threshold switched between two taps of a res_high_po string, and the clock with the logic runs about four times faster.
