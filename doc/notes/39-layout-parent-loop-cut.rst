Loop cut through a flat parent
==============================

With bunip_rect listed and drawn, signoff hands the stab bench one flat
extracted subcircuit, so the instances xia, xfa and xfr at which the rectifier
loops were cut no longer exist. The first flat cut took an element to be the
inverting amplifier's when another of its nodes carried the prefix xia_. The
amplifier's zero resistor is drawn as four series strips, and Magic names the
nodes between them itself, so the first strip stayed on the load side. The
Miller loop was then cut as well, and the inverter read 420 degrees at
487 kHz at tt. The cut now follows the extractor's own nets through devices,
not capacitors, until it meets a prefixed net, and the inverter reads
54.99 degrees (55.04 degrees with the leaves listed).
