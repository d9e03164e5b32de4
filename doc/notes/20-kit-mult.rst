mult on a kit device does not multiply
======================================

In the kit's continuous models mult only scales the mismatch term, so it cannot make an array. Arrays are written as one device with nf fingers or as repeated instances.
