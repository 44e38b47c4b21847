* set_code: applies the trim code $sc_code (0..4095: T11..T6 coarse, T5..T0 fine) to the trim
* sources vt0 .. vt11 of benches/include/bridge_fixture.sp at the logic level $vdv. A fragment of a
* .control block: the caller sets sc_code, then includes this file.
set sc_b = 0
while $sc_b < 12
  let sc_v = $vdv * (floor($sc_code / 2^$sc_b) - 2 * floor($sc_code / 2^($sc_b + 1)))
  set sc_lv = $&sc_v
  alter vt$sc_b dc = $sc_lv
  let sc_v = $sc_b + 1
  set sc_b = $&sc_v
end
