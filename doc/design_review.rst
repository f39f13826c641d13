Design review: cases from a second reading of the plan
======================================================

Cases found by reading the plan and the specification, entered here where they held for
the plan. Each names what now covers it in the project.

1. The decision bench could not time its same-side cases
---------------------------------------------------------

The plan's decision bench times D from the compare edge. D comes from a NAND SR latch that
holds the last decision, so after a full-scale conversion on the same side D already sits
at the answer and has no crossing to time: the measure fails or reads zero, the worst of
the four cases comes from the opposite-side cases alone, and the same-side cases, which are
there to catch auto-zero memory, judge nothing.

Held for the plan. Covered in the decision bench (the specification's decision-time row):
every case is timed at the latch's pre-SR node of the correct side (``sn`` for a 1, ``rn``
for a 0; both are reset high every cycle), plus the SR latch's own delay, measured in the
opposite-side case of the same polarity, where D does toggle. D's level at the end of the
compare slot is checked in all four cases; a case that ends wrong is given a whole
conversion period as its time and counts in ``wrong_decisions``, which the project's own
row ``decision_wrong`` holds at zero at every corner.

2. The drawn pair has two slices but one offset figure
--------------------------------------------------------

The drawn block holds two mirrored slices, but the phase lines they share need not be
mirrored, so their layout offsets can differ in size and sign. A bench that prints one
offset reads one slice; the 1 mV row of the drawn pair then passes on that slice while the
other is several millivolts off, and a model that gives every slice that one systematic
term misses the alternating error, so INL can exceed 10 mV while the model's INL row
passes.

Held for the plan. The drawn pair is not built yet: its entry in the list of open items
carries the rule. When it is drawn, the offset and decision benches measure both slices
of the pair and print each; its own row holds the worse nominal ``|vos|`` to 1 mV at all
four corners; and the model gives alternate slices their own extracted systematic terms.
