dense-bridge: one 128-cycle conversion of the whole macro at a fixed temperature, trim code 31/31
* The conversion and the same die's ideal ratio are benches/include/conversion.sp (its header says
* how); here the trim code is the mid code 31/31, which injects nothing (make typical).
* Figures: count, ideal_count, count_error, mu_ideal, t_ready_us, swing_mv, ideal_settle_ppm.
.param tc=31 tf=31
.include include/conversion.sp
.end
