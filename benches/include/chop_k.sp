* The bridge's conversion of an integrator offset into density and temperature, for the chop_mismatch
* deck (design review F1). Measured on the real db_bridge (mid trim code 31/31, its nodes held at
* VDD_BR/2 +- 0.5 mV, BS = 0 and 1) by the chop_factor bench at tt:
*   signoff sim signoff/long.toml chop_factor --corner tt   (make chopk; 2026-12-21, branch speed,
*   on the extracted bridge of the corner closure; the first cut's constants were 2.4 to 6.2 % off)
* Copied from its printed figures g1_per_mv .. g5_per_mv and s1_per_c .. s3_per_c; the row
* chop_factor_const fails when these differ from what chop_factor measures by more than 1 %.
* chop_gN: d mu/d Vos per mV at condition N; chop_sN: d mu/dT per C.
* Conditions: 1 = 25 C, 1.8 V; 2 = -40 C, 1.8 V; 3 = 125 C, 1.8 V; 4 = 25 C, 1.62 V; 5 = 25 C, 1.98 V.
.param chop_g1 = -0.0122334
.param chop_g2 = -0.0122342
.param chop_g3 = -0.0122424
.param chop_g4 = -0.0136147
.param chop_g5 = -0.0111133
.param chop_s1 = -0.00537766
.param chop_s2 = -0.00581851
.param chop_s3 = -0.00448353
