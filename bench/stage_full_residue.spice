odile-stage residue of the drawn stage_full: neighbours as parts of the testbench
.include $ROOT/build/xschem/clkgen.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_scaled.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/sw_sample.spice
.include $ROOT/build/xschem/sw_reset.spice
.include $ROOT/build/xschem/sw_ref.spice
.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/residue_body.spice
.end
