* macro level, as spice/bidiramp.spice instantiates the core
.subckt bidiramp RFA RFB VDD VSS
Xctrl RFA VSS ctl
Xcore RFA RFB EMF EMR VSS core_cell
XLEF EMF VSS inductor l=7p
XLER EMR VSS inductor l=7p
.ends
