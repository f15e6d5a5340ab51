* bidiramp macro and its bench fixture, as every bench deck includes them
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/bda_wires.spice
.include $ROOT/spice/bda_core.spice
.include $ROOT/spice/bidiramp.spice
.include $ROOT/benches/fixture.spice
