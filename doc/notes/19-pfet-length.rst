No pfet_01v8_lvt model over L = 20 um
=====================================

A load of L = 24 um gave 'could not find a valid modelname'. The kit's bins end at 20 um, so longer devices are two in series.
