Trim search at the header's reltol
==================================

The first trim search at tt took about 8 minutes for one Rp ramp that the rp
bench runs in about 2 minutes. The search builds its decks from the rp
bench's body, and the body reader drops a deck's own .options lines, as it
must for the trip, clock and output decks that the model bench reuses, so
the ramp ran at the sign-off header's reltol of 1e-4 instead of the rp
bench's 1e-3. The figures would then not have been those of the bench whose
rows they are compared with.

Fix: the trim search and the model's switching-Rp run put the rp bench's own
.options line back in front of its body (model.deck_options), where it
follows the header and overrides it.
