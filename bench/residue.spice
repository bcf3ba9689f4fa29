odile-stage residue: stage-one residue at the end of amplification, seventeen inputs

* ends 10 mV inside full scale
.param end_input = 0.245

.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/residue_body.spice
.end
