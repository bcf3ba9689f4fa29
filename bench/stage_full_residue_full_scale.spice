odile-stage residue of the drawn stage_full, both ends at full scale

* neighbours as in the residue deck of stage_full
.include $ROOT/build/xschem/clkgen.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_scaled.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/sw_sample.spice
.include $ROOT/build/xschem/sw_reset.spice
.include $ROOT/build/xschem/sw_ref.spice
.include $ROOT/trim/codes.spice

.param end_input = 0.25

.include $ROOT/bench/fixture.spice
.include $ROOT/bench/residue_body.spice
.end
