odile-stage residue of the drawn stage_full: neighbours as parts of the testbench

* clkgen, bias and stage_scaled's leaves from their netlists
* signoff extracts the kit cells of a testbench from the kit's layout, where the whole-macro
* configuration takes clkgen's from the kit's SPICE without junctions, so the non-overlap is
* 0.7 to 1.5 ns longer here and the residue 0.018 to 0.039 mV higher
.include $ROOT/build/xschem/clkgen.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_scaled.spice
.include $ROOT/build/xschem/comparator.spice
.include $ROOT/build/xschem/sw_sample.spice
.include $ROOT/build/xschem/sw_reset.spice
.include $ROOT/build/xschem/sw_ref.spice
.include $ROOT/trim/codes.spice

* ends 10 mV inside full scale
.param end_input = 0.245

.include $ROOT/bench/fixture.spice
.include $ROOT/bench/residue_body.spice
.end
