* The bridge's conversion of an integrator offset into density and temperature, for the chop_mismatch
* deck (design review F1). Measured on the real db_bridge (mid trim code 31/31, its nodes held at
* VDD_BR/2 +- 0.5 mV, BS = 0 and 1) by the chop_factor bench at tt:
*   signoff sim signoff/long.toml chop_factor --corner tt   (make chopk; 2026-12-21, third session,
*   on the extracted bridge with the coarse trim's four binary rheostats, design review G2: the
*   former constants were 7.2 % off, the nodes' resistance and the mid code's mu having moved)
* Copied from its printed figures g1_per_mv .. g5_per_mv and s1_per_c .. s3_per_c; the row
* chop_factor_const fails when these differ from what chop_factor measures by more than 1 %.
* chop_gN: d mu/d Vos per mV at condition N; chop_sN: d mu/dT per C.
* Conditions: 1 = 25 C, 1.8 V; 2 = -40 C, 1.8 V; 3 = 125 C, 1.8 V; 4 = 25 C, 1.62 V; 5 = 25 C, 1.98 V.
.param chop_g1 = -0.013111
.param chop_g2 = -0.013111
.param chop_g3 = -0.013122
.param chop_g4 = -0.014591
.param chop_g5 = -0.011907
.param chop_s1 = -0.0053537
.param chop_s2 = -0.0057923
.param chop_s3 = -0.0046439
