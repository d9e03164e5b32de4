Handover charge in the rectifier
================================

At each handover S dips and bumps by about 15 to 18 mV from the followers' own drain and channel charge, which leaves a residual error of about +0.2% at 100 mV, falling with amplitude. It is inside the 3% row and is not yet mended.
