* bench supply, trim code pins and PTAT reference for the bidiramp macro

* supply
VVDD VDD 0 {vdd}

* code pins, each from its own source through 1 kohm
VCODE3 code3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
VCODE2 code2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
VCODE1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
VCODE0 code0_drive 0 {vdd*(code-2*floor(code/2))}
RCODE3 code3_drive CODE3 1k
RCODE2 code2_drive CODE2 1k
RCODE1 code1_drive CODE1 1k
RCODE0 code0_drive CODE0 1k

* PTAT reference sink, 50 uA at 27 C, drawn out of the pin
BIPTAT IPTAT 0 I=50u*(temper+273.15)/300.15
RIPTAT IPTAT 0 1Meg
CIPTAT IPTAT 0 0.5p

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

* Every npn13G2 starts cold: its thermal node is held at 0 K until the
* electrical nodes have settled, and only then heats. Without this, some
* mismatch samples at the slow and fast corners fail every kind of stepping.
* The note that the model's temperature limiter received NaN comes from the
* units that carry no current, and it is harmless once the operating point
* converges. The list must name every unit of the cells, which
* tests/test_bench.py checks against the schematics. One node a line, so that
* a netlist without the units (the trim test stub) draws a warning only.

* stage arrays
.nodeset v(xdut.xcore.xstagef.xq0.t)=0
.nodeset v(xdut.xcore.xstagef.xq1.t)=0
.nodeset v(xdut.xcore.xstagef.xq2.t)=0
.nodeset v(xdut.xcore.xstagef.xq3.t)=0
.nodeset v(xdut.xcore.xstagef.xq4.t)=0
.nodeset v(xdut.xcore.xstagef.xq5.t)=0
.nodeset v(xdut.xcore.xstagef.xq6.t)=0
.nodeset v(xdut.xcore.xstagef.xq7.t)=0
.nodeset v(xdut.xcore.xstagef.xq8.t)=0
.nodeset v(xdut.xcore.xstagef.xq9.t)=0
.nodeset v(xdut.xcore.xstager.xq0.t)=0
.nodeset v(xdut.xcore.xstager.xq1.t)=0
.nodeset v(xdut.xcore.xstager.xq2.t)=0
.nodeset v(xdut.xcore.xstager.xq3.t)=0
.nodeset v(xdut.xcore.xstager.xq4.t)=0
.nodeset v(xdut.xcore.xstager.xq5.t)=0
.nodeset v(xdut.xcore.xstager.xq6.t)=0
.nodeset v(xdut.xcore.xstager.xq7.t)=0
.nodeset v(xdut.xcore.xstager.xq8.t)=0
.nodeset v(xdut.xcore.xstager.xq9.t)=0

* reference arrays
.nodeset v(xdut.xcore.xbias.xqrf[29].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[28].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[27].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[26].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[25].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[24].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[23].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[22].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[21].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[20].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[19].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[18].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[17].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[16].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[15].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[14].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[13].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[12].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[11].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[10].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[9].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[8].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[7].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[6].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[5].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[4].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[3].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[2].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[1].t)=0
.nodeset v(xdut.xcore.xbias.xqrf[0].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[29].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[28].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[27].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[26].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[25].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[24].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[23].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[22].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[21].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[20].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[19].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[18].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[17].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[16].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[15].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[14].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[13].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[12].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[11].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[10].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[9].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[8].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[7].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[6].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[5].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[4].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[3].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[2].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[1].t)=0
.nodeset v(xdut.xcore.xbias.xqrr[0].t)=0
