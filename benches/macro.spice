* bidiramp macro and its bench fixture, as every bench deck includes them
* The cells, bda_core among them, come with the run's netlist.
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/bidiramp.spice
.include $ROOT/benches/fixture.spice
