The trim landing's clean-clone CI ran past its time
===================================================

The trim landing (commits 843365c to bd23483 on the branch issue-17-trim)
was run twice by ``.ci/run`` in a clean clone beside the project with an
empty HOME on 8 cores.

- 843365c, with the 7-bit divider of 367 unit strips: 08:54 to 09:55 UTC on
  25 December 2026. signoff/bunip.toml ended SIGNOFF OPEN (every row met but
  model_on_latency, listed in signoff/pending), signoff/bunip_trim.toml and
  signoff/bunip_rect.toml SIGNOFF PASS, and signoff/bunip_safe.toml SIGNOFF
  FAIL, because the gates bench had not finished after its 60 minutes.
- 0d791a7, with the 6-bit divider of 63 unit strips: 10:19 to 11:20 UTC.
  The same verdicts: the tests passed in 10 minutes, bunip_rect passed at
  10:33, bunip_trim at 10:45 (every trim and switching row at every corner),
  bunip ended OPEN at 11:14 (the model's on latency +2.33% at tt, +1.71% at
  ss_cold and +0.53% at ff_hot, the open row), and the gates bench again ran
  into its 60 minutes, so bunip_safe failed at 11:20.

In the run of 0cfc62e the gates bench took about 31 minutes and the whole
check 37. The controller's netlist now holds 40 flops where it held 33 (the
trim register and its enable multiplexers), the divider adds about 130
nodes to every bench that holds the taps, and the fourth configuration and
the model's new runs add work, so signoff/bunip.toml took 55 minutes on its
three cores, the whole check 61 minutes and the gates bench more than 60.

Main was therefore returned to the tree of c50f1d8 with this note (commit
2241b62), whose clean-clone ``.ci/run`` passed from 11:21 to 12:07 UTC with
SIGNOFF PASS on all three configurations, and the landing waits on the branch for a shorter gates bench
(for example its target step nearer the end of blanking, or a longer time
limit with the check's cores split again) and a check within 45 minutes.
