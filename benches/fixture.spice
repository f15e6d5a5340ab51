* bench fixture of the bidiramp macro

* With every unit self-heating the direct Newton solve from the initial junction
* guesses never converges, and its 100 iterations cost a third of each operating
* point, so the operating point goes straight to gmin stepping.
.option noopiter

* supply, code pins and reference sink
.include pins.spice

* The break-before-make loop in bda_ctrl sends the operating point through
* gmin and source stepping, which fails at -40 C, so the decoded direction is
* given as a first guess. The macro must be instance XDUT.
.nodeset v(xdut.on_f)={en*dir*vdd} v(xdut.onb_f)={vdd-en*dir*vdd}
.nodeset v(xdut.on_r)={en*vdd-en*dir*vdd} v(xdut.onb_r)={vdd-en*vdd+en*dir*vdd}

* With npn13G2 self-heating on, the outputs alone leave the forward state at
* the slow corner to source stepping, which then fails, so every node of the
* interlock gets its guess as well.
.nodeset v(xdut.xctrl.dirb)={vdd-dir*vdd}
.nodeset v(xdut.xctrl.preb_f)={vdd-en*dir*vdd} v(xdut.xctrl.sel_f)={en*dir*vdd}
.nodeset v(xdut.xctrl.preb_r)={vdd-en*vdd+en*dir*vdd} v(xdut.xctrl.sel_r)={en*vdd-en*dir*vdd}
.nodeset v(xdut.xctrl.busy_f)={vdd-en*vdd+en*dir*vdd} v(xdut.xctrl.clear_f)={en*vdd-en*dir*vdd}
.nodeset v(xdut.xctrl.busy_r)={vdd-en*dir*vdd} v(xdut.xctrl.clear_r)={en*dir*vdd}

* Every npn13G2 must also start cold: its thermal node is held at 0 K until
* the electrical nodes have settled, and only then heats. Without this, some
* mismatch samples at the slow and fast corners fail every kind of stepping.
* The units are named differently in the schematic and in the extracted core,
* so the trim picker and the bench runner add one .nodeset v(UNIT.t)=0 for
* each unit they find in the run's netlist (bidiramp/hierarchy.py). The note
* that the model's temperature limiter received NaN comes from units that
* carry no current and is harmless once the operating point converges.
