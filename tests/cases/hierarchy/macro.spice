* macro level, as spice/bidiramp.spice instantiates the core
.subckt bidiramp RFA RFB VDD VSS
Xctrl RFA VSS ctl
Xcore RFA RFB VSS core_cell
XLEF RFA VSS inductor l=7p
.ends
