# bridge_trim_err_hot, attempt 2: the coarse selection's path resistance (2026-12-20)

Row: bridge DC trimmed at 25 C, error at 125 C against tt's committed curve, within 0.5 C.

Tried: the coarse trim's switch trees widened (NMOS W 8 L 0.5 -> W 16 L 0.35, PMOS W 16 L 0.5 ->
W 64 L 0.35), so that their resistance at ss, -40 C, 1.62 V no longer moves the trim term, and the
half selection made two T-switches (a single final switch with VGS ~ 0 leaked ~1 nA into Rt_c at
125 C at the mid code).

Figure: the PMOS path at ff, 25 C fell from 5686 to 1484 ppm of Rt_c's; tt's curve moved by 1e-4
at 125 C; the trimmed error at 125 C stayed at -0.61 C (ss_cold) and +0.78 C (ff_hot): the trim
path was not what moved ff's error. Both missed.
