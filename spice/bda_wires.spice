* estimated wire loads on the bda_core ports, dropped once the core is extracted

.subckt bda_wires PA PB VDD VSS DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT ON_F ONB_F ON_R ONB_R VCF VCR EMF EMR
* port nodes, each reaching one base cap and one collector array, which runs beside the
* other stage's emitter band
CPA PA VSS 25f
CPB PB VSS 25f
CPAE PA EMR 10f
CPBE PB EMF 10f

* emitter and header straps of the two stages
CEMF EMF VSS 10f
CEMR EMR VSS 10f
CVCF VCF VSS 15f
CVCR VCR VSS 15f

* control and reference inputs
CDIR DIR VSS 5f
CEN EN VSS 5f
CCODE3 CODE3 VSS 5f
CCODE2 CODE2 VSS 5f
CCODE1 CODE1 VSS 5f
CCODE0 CODE0 VSS 5f
CIPTAT IPTAT VSS 10f
.ends bda_wires
