odile-stage residue: stage-one residue at the end of amplification, sixteen inputs
.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/residue_body.spice
.end
