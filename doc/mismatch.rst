.. Written by scripts/mismatch.py from the runs of make mismatch; edit the script, not this file.

Trip offset mismatch record
===========================

The trip amplitude of the channel moves with the mismatch of the two rectifiers,
their amplifiers and the comparator. The trip bench reads it at the tank as
trip_mv (mV), and the specification limits its sigma at typical to 2 mV.
The sign-off row takes 30 fixed-seed samples, whose own spread is large, so
the longer runs below give the sigma with more samples and its upper bound.

1. Runs
-------

Each sample is one seed of the PDK's mismatch models, set by signoff as
``.option seed=N`` in the sample's deck. A run with ``--schematic`` simulates
every block from its schematic, and one without it takes the rectifier's drawn
leaves extracted. The runs that made the figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 50 14 10 16

   * - Corner
     - Command
     - Netlist
     - Samples
     - Seeds
   * - tt
     - ``signoff sim signoff/bunip.toml trip --corner tt --samples 100``
     - rectifier extracted
     - 100
     - 1 to 100
   * - ss_cold
     - ``signoff sim signoff/bunip.toml trip --corner ss_cold --samples 30``
     - rectifier extracted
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
     - 200.052
     - 1.605
     - 77.046
     - 1.820
   * - ss_cold
     - 30
     - 0
     - 199.801
     - 1.822
     - 17.708
     - 2.332

Every sample printed its figure.

3. Samples
----------

3.1. tt, 100 samples
~~~~~~~~~~~~~~~~~~~~

The trip amplitude of each sample at tt is listed below as seed: mV.

::

      1:  201.521      2:  197.332      3:  198.350      4:  201.103      5:  200.112      6:  200.110
      7:  198.713      8:  201.934      9:  198.350     10:  201.913     11:  200.738     12:  198.312
     13:  201.929     14:  198.531     15:  201.906     16:  200.499     17:  198.314     18:  196.516
     19:  199.291     20:  200.096     21:  198.532     22:  199.128     23:  199.919     24:  202.703
     25:  199.135     26:  198.734     27:  204.115     28:  201.120     29:  198.349     30:  197.529
     31:  197.533     32:  200.927     33:  199.496     34:  200.705     35:  199.503     36:  198.737
     37:  199.717     38:  200.906     39:  198.749     40:  201.694     41:  199.531     42:  200.509
     43:  200.512     44:  199.320     45:  198.315     46:  200.120     47:  201.298     48:  197.734
     49:  201.701     50:  200.728     51:  198.908     52:  198.722     53:  200.920     54:  199.497
     55:  201.939     56:  200.723     57:  198.314     58:  201.135     59:  199.923     60:  201.138
     61:  201.519     62:  201.135     63:  196.326     64:  196.504     65:  199.920     66:  201.111
     67:  201.309     68:  201.542     69:  200.923     70:  200.327     71:  203.111     72:  201.089
     73:  200.344     74:  201.139     75:  200.714     76:  201.302     77:  202.292     78:  198.696
     79:  202.336     80:  203.309     81:  199.908     82:  197.128     83:  199.327     84:  200.308
     85:  202.493     86:  198.713     87:  198.530     88:  201.118     89:  198.925     90:  198.100
     91:  200.741     92:  200.094     93:  200.739     94:  201.134     95:  199.506     96:  197.541
     97:  201.925     98:  199.529     99:  202.337    100:  198.333

3.2. ss_cold, 30 samples
~~~~~~~~~~~~~~~~~~~~~~~~

The trip amplitude of each sample at ss_cold is listed below as seed: mV.

::

      1:  201.543      2:  197.155      3:  198.324      4:  201.125      5:  200.309      6:  199.949
      7:  198.734      8:  201.941      9:  198.517     10:  201.935     11:  200.727     12:  198.326
     13:  201.924     14:  198.346     15:  201.917     16:  200.337     17:  198.135     18:  196.349
     19:  199.133     20:  200.321     21:  198.340     22:  199.109     23:  199.937     24:  202.703
     25:  199.113     26:  198.717     27:  204.085     28:  201.134     29:  198.334     30:  197.498
