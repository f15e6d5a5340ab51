* bidiramp macro: direction control, core, port networks, pads and routes to the inductors

.subckt bidiramp RFA RFB VDD VSS DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT
Xctrl DIR EN ON_F ONB_F ON_R ONB_R VDD VSS bda_ctrl
Xcore PA PB VDD VSS CODE3 CODE2 CODE1 CODE0 IPTAT ON_F ONB_F ON_R ONB_R VCF VCR EMF EMR bda_core

* Bottom plates of the DC blocks on the port nodes: 1140 um2 of Metal5 at 7.1 aF/um2 and
* 135 um of edge at 27.5 aF/um.
CBOTA PA VSS 11.8f
CBOTB PB VSS 11.8f

* pads
CPADA RFA VSS 15f
CPADB RFB VSS 15f

* port A: series peaking, DC block, reverse collector feed
XLSA RFA SA inductor l=0.3n
XCSA SA PA cap_cmim w=33.8u l=33.8u m=1
XLPA VCR PA inductor l=1.03n
XRPA VCR PA VSS rppd w=4u l=1.79u m=1 b=0

* port B: the same, forward collector feed
XLSB RFB SB inductor l=0.3n
XCSB SB PB cap_cmim w=33.8u l=33.8u m=1
XLPB VCF PB inductor l=1.03n
XRPB VCF PB VSS rppd w=4u l=1.79u m=1 b=0

* Emitter returns: the drawn strap from the arrays to the core's EMF and EMR pins, estimated
* from its length and width because extraction gives no inductance, plus the via stack into
* the ground plane under the macro.
XLEF EMF VSS inductor l=7p
XLER EMR VSS inductor l=7p

* routes from the core to the inductors
CRTSA SA VSS 8f
CRTSB SB VSS 8f
CRTPA VCR VSS 8f
CRTPB VCF VSS 8f

* routes from the macro pins to the control block and the core
CRTDIR DIR VSS 5f
CRTEN EN VSS 5f
CRTCODE3 CODE3 VSS 5f
CRTCODE2 CODE2 VSS 5f
CRTCODE1 CODE1 VSS 5f
CRTCODE0 CODE0 VSS 5f
CRTIPTAT IPTAT VSS 10f

* routes from the control block to the core
CRTONF ON_F VSS 10f
CRTONBF ONB_F VSS 10f
CRTONR ON_R VSS 10f
CRTONBR ONB_R VSS 10f
.ends bidiramp
