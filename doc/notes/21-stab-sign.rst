Loop-gain formula sign
======================

The first version of scripts/stab.py took the current ratio with the wrong sign and read 61.6 degrees on a test loop whose margin is 38.9 degrees. The known-loop test caught it, and the ratio is now the current into the driving side over the current into the loaded side.
