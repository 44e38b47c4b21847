* the one-point trim search at 25 C on the bridge's DC ratio (trimmed conversion, first session)
* Written into a deck by benches/trimmed.py after the corner's header and cells: the bridge alone
* (bridge_fixture.sp) at 25 C and the corner's supply, searched to tt's committed target
* (bridge_tt_curve.sp) by benches/include/trim_search.sp. Figures: trim_code, trim_coarse,
* trim_fine, trim_mu_25, mu_target, search_ops.
.include bridge_fixture.sp
* KLU: the same trim code and mu as Sparse 1.3 at ss_hot and ff_cold (doc/failures.md, Simulating the extracted bridge)
.option klu
.control
set num_threads=1
.include bridge_tt_curve.sp
set temp = 25
* the logic level: the supply source's own value (the search's first operating point is the mid
* code's, BS = 0)
let v = @vdd[dc]
set vdv = $&v
.include trim_search.sp
echo "trim_code = $ts_code"
echo "trim_coarse = $ts_coarse"
echo "trim_fine = $ts_fine"
echo "trim_mu_25 = $ts_mu"
echo "mu_target = $mu_target"
echo "search_ops = $ts_ops"
.endc
