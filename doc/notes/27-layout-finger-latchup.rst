PMOS fingers too tall for the n-tap distance
============================================

The inverting amplifier's fold sources were first drawn as two fingers of
28 um a device, with an n-tap strip above and below the row. Magic's LU.3
flagged 20 points in the middle of the diffusions. The rule is measured to
the tap's contacts rather than its edge, and the tap above sits beyond the
gate contact row, so those points were 15.1 um from it. Each fold source
is now four fingers of 14 um, and every p diffusion of the rectifier leaves
lies within 14.4 um of a tap contact.
