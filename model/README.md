# model: the real-number model of the modulator (not built yet)

The architecture, Model, describes it: `model/db_model.sv`, real-valued and cycle-based, with
parameters extracted per corner and mismatch sample from the whole netlist on its own temperature
grid. It is the next issues' work; its rows (quantization_step, trim_error, trim_error_mismatch,
trim_step, trim_step_mismatch, inaccuracy, inaccuracy_stretch, model_agreement, untrimmed_offset,
untrimmed_offset_mismatch) are on signoff/pending as not built.

Rules already fixed for it:
- The extraction takes each mismatch sample's integrator OTA input offset (and its drift over the
  temperature grid) as a block parameter.
- Own row (unlocked), from the second review of the plan: each mismatch sample is trimmed at 1.8 V
  and 25 C, then measured at 1.62 V and 1.98 V from -40 to 125 C; its inaccuracy is held to the
  specification's 2.5 C. An OTA offset shifts mu by about (Rd/R_arm) Vos/VDD, which is not
  ratiometric, so this is the row that sees it.
- The fault of the design review R7 (5 nA into VGP above 100 C) must fail inaccuracy at ss_cold as
  well as at ff_hot.
