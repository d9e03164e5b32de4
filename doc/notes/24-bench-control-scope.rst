Bench control-language traps
============================

Three bench faults gave wrong or missing figures in the first runs.
``let x = a > b`` is read by ngspice as output redirection to a file named b,
so the osc bench printed the amplitude as its start flag. The benches now use
``gt``, ``lt`` and ``and``. Vectors made after one ``tran`` are not visible
after ``reset`` and a second ``tran``, so the damped bench prints each flag in
its own run and the drift bench names the first run's plot (``tran1.``).
``reset`` reloads the deck's ``.temp``, so the drift bench sets 27 C after it;
before the fix both drift runs ran at the corner's temperature and the drift
read 0.001%.
