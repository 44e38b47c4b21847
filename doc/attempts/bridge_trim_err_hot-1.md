# bridge_trim_err_hot, attempt 1: every resistor W 1 um, one mix (2026-12-20)

Row: bridge DC trimmed at 25 C (the corner's process and supply), error at 125 C against tt's
committed curve, within 0.5 C (own row, design review F8).

Tried: the first cut built Rd's and Rt's res_high_po halves of W 0.35 L 1.51 segments, which the
kit's transistor corner moves by -2.96 % (ss) and +3.15 % (ff) against the arms' W 1 segments'
-1.04 % and +1.07 % (doc/bridge.md, The split of the corner shift). Every resistor of the bridge
was rebuilt at W 1 um: Rd, Rt, the coarse string's and the fine rheostat's units all of res_high_po
W 1 L 2 segments with res_generic_po W 1, half and half by resistance at 25 C, so every resistor
that carries DAC or trim current moves as the arms' mean.

Figure: the bridge's gain error at ff fell from +1.5 % to +0.8 %; the trimmed error at 125 C read
-0.61 C at ss_cold and +0.78 C at ff_hot in the corner closure's first sign-off runs on this bridge
(runs B and C of 2026-12-21, bridge_dc on the extracted bridge, with attempt 2's trees), against
0.5: missed at both.
