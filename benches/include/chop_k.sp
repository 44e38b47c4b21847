* The bridge's conversion of an integrator offset into density and temperature, for the chop_mismatch
* deck (design review F1). Measured on the real db_bridge (mid trim code 31/31, its nodes held at
* VDD_BR/2 +- 0.5 mV, BS = 0 and 1) by the chop_factor bench at tt:
*   signoff sim signoff/dense-bridge.toml chop_factor --corner tt   (2026-12-20, branch chop)
* Copied by hand from its figures g1_per_mv .. g5_per_mv and s1_per_c .. s3_per_c; the row
* chop_factor_const fails when these differ from what chop_factor measures by more than 1 %.
* chop_gN: d mu/d Vos per mV at condition N; chop_sN: d mu/dT per C.
* Conditions: 1 = 25 C, 1.8 V; 2 = -40 C, 1.8 V; 3 = 125 C, 1.8 V; 4 = 25 C, 1.62 V; 5 = 25 C, 1.98 V.
.param chop_g1 = -0.0115372
.param chop_g2 = -0.0115291
.param chop_g3 = -0.0115559
.param chop_g4 = -0.0128204
.param chop_g5 = -0.0104856
.param chop_s1 = -0.00520499
.param chop_s2 = -0.00562599
.param chop_s3 = -0.00437773
