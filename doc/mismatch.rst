.. Written by scripts/mismatch.py from the runs of make mismatch; edit the script, not this file.

Trip offset mismatch record
===========================

The trip amplitude of the channel moves with the mismatch of the two rectifiers,
their amplifiers and the comparator. The trip bench reads it at the tank as
trip_mv (mV), and the specification limits its sigma at typical to 2 mV.
The sign-off row takes 30 fixed-seed samples, whose own spread is large, so
the longer runs below give the sigma with more samples and its upper bound.
Every figure here is from the schematic netlists.

1. Runs
-------

Each sample is one seed of the PDK's mismatch models, set by signoff as
``.option seed=N`` in the sample's deck. The runs that made the figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 60 10 20

   * - Corner
     - Command
     - Samples
     - Seeds
   * - tt
     - ``signoff sim signoff/bunip.toml trip --corner tt --samples 100 --schematic``
     - 100
     - 1 to 100
   * - ss_cold
     - ``signoff sim signoff/bunip.toml trip --corner ss_cold --samples 30 --schematic``
     - 30
     - 1 to 30

2. Results
----------

Sigma is the sample standard deviation (n - 1). The bound is the one-sided
95% upper confidence bound of the true sigma,
sqrt((n - 1) s^2 / q), where q is the 5% quantile of the chi-square
distribution with n - 1 degrees of freedom. The results are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with a figure
     - Samples failed
     - Mean (mV)
     - Sigma (mV)
     - q
     - Bound (mV)
   * - tt
     - 100
     - 0
     - 199.916
     - 1.458
     - 77.046
     - 1.653
   * - ss_cold
     - 30
     - 0
     - 199.768
     - 1.524
     - 17.708
     - 1.950

Every sample printed its figure.

3. Samples
----------

3.1. tt, 100 samples
~~~~~~~~~~~~~~~~~~~~

The trip amplitude of each sample at tt is listed below as seed: mV.

::

      1:  197.125      2:  200.326      3:  198.314      4:  200.298      5:  199.129      6:  199.917
      7:  199.152      8:  203.133      9:  197.949     10:  199.135     11:  200.505     12:  200.528
     13:  200.910     14:  199.139     15:  198.905     16:  199.116     17:  201.112     18:  197.508
     19:  200.330     20:  197.902     21:  201.102     22:  198.907     23:  198.741     24:  202.695
     25:  199.138     26:  200.504     27:  201.684     28:  201.292     29:  201.132     30:  197.929
     31:  201.914     32:  197.551     33:  198.917     34:  200.315     35:  200.301     36:  200.741
     37:  199.903     38:  200.119     39:  199.500     40:  199.699     41:  201.700     42:  200.912
     43:  202.719     44:  203.293     45:  199.317     46:  197.125     47:  200.101     48:  200.707
     49:  200.127     50:  201.716     51:  198.923     52:  202.341     53:  200.727     54:  197.917
     55:  199.941     56:  200.316     57:  200.728     58:  198.303     59:  198.533     60:  199.709
     61:  200.102     62:  200.105     63:  200.909     64:  201.508     65:  198.929     66:  199.544
     67:  199.123     68:  198.727     69:  197.729     70:  201.506     71:  201.911     72:  197.946
     73:  201.725     74:  199.520     75:  199.143     76:  200.509     77:  198.131     78:  199.120
     79:  201.898     80:  198.919     81:  201.308     82:  196.526     83:  200.303     84:  201.510
     85:  197.711     86:  199.322     87:  197.326     88:  200.326     89:  201.502     90:  201.118
     91:  199.126     92:  201.298     93:  199.328     94:  199.318     95:  200.908     96:  198.124
     97:  200.726     98:  201.942     99:  198.727    100:  200.506

3.2. ss_cold, 30 samples
~~~~~~~~~~~~~~~~~~~~~~~~

The trip amplitude of each sample at ss_cold is listed below as seed: mV.

::

      1:  197.114      2:  200.348      3:  198.299      4:  200.126      5:  199.132      6:  199.937
      7:  199.321      8:  203.145      9:  197.731     10:  199.128     11:  200.518     12:  200.512
     13:  200.746     14:  199.134     15:  198.736     16:  199.154     17:  201.125     18:  197.341
     19:  200.504     20:  197.717     21:  201.298     22:  198.906     23:  198.740     24:  202.741
     25:  199.140     26:  200.517     27:  201.528     28:  201.329     29:  201.132     30:  197.936
