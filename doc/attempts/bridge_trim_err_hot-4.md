# bridge_trim_err_hot, attempt 4: the levers of the resistor pair, by the kit's equations

Row: bridge DC trimmed at 25 C, error at 125 C against tt's committed curve, within 0.5 C.

What misses (design review, Review of the corner closure, G3; the architecture, Trim, Gain over
corners): the kit's res-low corner scales res_high_po's TC-free head by 0.875 and its body by
0.852, so Rn's head share rises from 0.290 to 0.2955 and Rn's temperature coefficient falls; the
arms' TC difference, which sets the bridge's slope, changes, and a one-point trim at 25 C cannot
remove a change of slope. A hand model of the kit's resistor equations (head without TC; body tc1
5.14e-4, tc2 1.22e-6; res_generic_po tc1 8.916e-4, tc2 8.443e-7; the corners' head, body and sheet
factors) reproduces the project's figures (+0.66 C at ff with low resistors against the simulated
+0.78; -0.07 C at ss with high resistors against -0.273 simulated after attempt 3) and gives, trimmed
at 25 C, +0.66 C at 125 C for ff with low resistors, +0.75 C for tt and +0.97 C for ss.

The levers tried in that model:
- a larger res_generic_po share in Rd, Rt and the strings (0.55 against 0.50): moves ss about three
  times faster than ff, and the other way, so no share brings both within 0.5 C;
- longer res_high_po segments in Rd and Rt (head share ~0.15): brings the two locked corners within
  +-0.5 C but leaves tt and ss with low resistors at +0.72 and +1.16 C;
- longer segments in the arms (L 2.5 to 4 um): tt's case +0.74 to +0.64 C, ff's +0.74 to +0.85 C,
  while the 512-cycle step at 125 C grows to 0.51 C, past the specification's 0.5 C resolution.

Conclusion: the error is a temperature-coefficient spread of this resistor pair at the low-resistor
corner, which no choice of Rd, Rt or segment length removes without losing the 0.5 C step. The row
stays unmet with its best figure, printed; the error budget carries up to +1.0 C at 125 C for low
resistors (the architecture, Error budget), and the model's inaccuracy rows include it.
