* bidiramp macro: direction control, core, port networks, pads and routes to the inductors

.subckt bidiramp RFA RFB VDD VSS DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT
Xctrl DIR EN ON_F ONB_F ON_R ONB_R VDD VSS bda_ctrl
Xcore PA PB VDD VSS CODE3 CODE2 CODE1 CODE0 IPTAT ON_F ONB_F ON_R ONB_R VCF VCR EMF EMR bda_core

* Bottom plates of the DC blocks on the port nodes: 1056 um2 of Metal5 at 7.1 aF/um2 and
* 130 um of edge at 27.5 aF/um.
CBOTA PA VSS 11.1f
CBOTB PB VSS 11.1f

* pads
CPADA RFA VSS 15f
CPADB RFB VSS 15f

* port A: series peaking, DC block, reverse collector feed
XLSA RFA SA inductor l=0.22n
XCSA SA PA cap_cmim w=32.5u l=32.5u m=1
XLPA VCR PA inductor l=0.97n
XRPA VCR PA VSS rppd w=4u l=1.95u m=1 b=0

* port B: the same, forward collector feed
XLSB RFB SB inductor l=0.22n
XCSB SB PB cap_cmim w=32.5u l=32.5u m=1
XLPB VCF PB inductor l=0.97n
XRPB VCF PB VSS rppd w=4u l=1.95u m=1 b=0

* Emitter returns. Extraction gives no inductance, so the drawn Metal3 strap from the units
* to the core's EMF and EMR pins is estimated by hand: 5.2 pH of partial self inductance,
* each segment weighted by the square of its share of the current, and 10.4 pH with the
* mutual terms between the two bands, plus about 2 pH for the via stack into the ground plane.
XLEF EMF VSS inductor l=12p
XLER EMR VSS inductor l=12p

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
