* bidiramp core: shared bias, both headers and both stages

.subckt bda_core PA PB VDD VSS CODE3 CODE2 CODE1 CODE0 IPTAT ON_F ONB_F ON_R ONB_R VCF VCR EMF EMR
Xbias IPTAT VDD VSS CODE3 CODE2 CODE1 CODE0 ON_F ONB_F ON_R ONB_R VREFF VREFR bda_bias

* forward: A to B
Xheadf ON_F VDD VCF VSS bda_header
Xstagef PA PB EMF VREFF ONB_F VSS bda_stage

* reverse: B to A
Xheadr ON_R VDD VCR VSS bda_header
Xstager PB PA EMR VREFR ONB_R VSS bda_stage
.ends bda_core
