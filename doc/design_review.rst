Design review: cases from a second review of the plan
=====================================================

Cases found by reading the plan and the specification, entered here where they held for the
plan. Each names what the project does about it and where that stands.

1. OTA offset makes the trimmed reading depend on supply
--------------------------------------------------------

Held. The bridge, the RDAC and the trim are ratios of VDD_BR, but an input offset Vos of the
integrator's OTA is an absolute voltage: it injects about 2 Vos/R_arm into the bridge nodes, a
shift of mu of about (Rd/R_arm) Vos/VDD. The one-point trim removes it at the trim supply only; at
another supply the residue is Vos (Rd/R_arm) (1/VDD_use - 1/VDD_trim). For 5 mV, trimmed at 1.8 V
and used at 1.62 V, that is about 0.006 in mu, 1.2 C at 25 C and 1.3 C at 125 C, on top of the
1.9 C budget. No row saw it: the model rows are trimmed and measured at one supply, and the
inaccuracy row has no mismatch.

What the project does: the model (not built yet) takes the OTA offset from each mismatch sample
and gets an own row that trims each sample at 1.8 V and measures it at 1.62 and 1.98 V over
temperature (the rule is written into the model's description; the case is on
signoff/pending). The circuit answer, chopping the OTA or budgeting its offset and drift at about
2 mV, is decided when mismatch is closed, with the offset measured.

2. A short EN low pulse is missed, and the manager reads an old temperature
-------------------------------------------------------------------------------

Held for the plan as written: the controller samples EN with two flops on the 1 MHz clock, so a
low pulse shorter than a clock period can fall between edges; READY stays 1 and COUNT keeps the
old result. The plan stated only that EN falling clears READY.

What the project does: the handshake is stated in the controller's header and the README: after
lowering EN, the power manager keeps EN low for at least 3 CLK cycles and until READY is 0 before
raising it again. The controller's bench restarts at that limit (EN low for exactly 3 cycles, at
three clock phases: a new conversion runs, READY falls and rises with the new count) and prints
what a 100 ns pulse does as outside the rule (missed inside a CLK high phase; seen across a rising
edge).
