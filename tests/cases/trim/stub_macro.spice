* bidiramp stub for the trim tests, kit-free
.subckt bidiramp RFA RFB VDD VSS DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT
.param slope=0.5 tempco=0.01 supply=2
RA RFA VSS 50
RB RFB VSS 50

* code, temperature and supply terms in dB
BSTEP step VSS V=(8*V(CODE3)+4*V(CODE2)+2*V(CODE1)+V(CODE0))/V(VDD)
BDRIFT drift VSS V=tempco*(temper-27)+supply*(V(VDD)-1.5)
RSTEP step VSS 1Meg
RDRIFT drift VSS 1Meg

* ideal transconductors, 5.2 dB forward and 5.0 dB reverse at code 0
* With 50 ohm inside and outside each port, S21 is 25 gm.
BFWD RFB VSS I=V(RFA)*V(EN)/V(VDD)*V(DIR)/V(VDD)*exp((5.2+slope*V(step)+V(drift))*log(10)/20)/25
BREV RFA VSS I=V(RFB)*V(EN)/V(VDD)*(1-V(DIR)/V(VDD))*exp((5.0+slope*V(step)+V(drift))*log(10)/20)/25

* nets that the fixture's nodesets name, at the same paths as in the macro
RONF ON_F VSS 1Meg
RONBF ONB_F VSS 1Meg
RONR ON_R VSS 1Meg
RONBR ONB_R VSS 1Meg
Xctrl VSS stub_ctrl
.ends

.subckt stub_ctrl VSS
RDIRB DIRB VSS 1Meg
RPREBF PREB_F VSS 1Meg
RSELF SEL_F VSS 1Meg
RPREBR PREB_R VSS 1Meg
RSELR SEL_R VSS 1Meg
RBUSYF BUSY_F VSS 1Meg
RCLEARF CLEAR_F VSS 1Meg
RBUSYR BUSY_R VSS 1Meg
RCLEARR CLEAR_R VSS 1Meg
.ends
