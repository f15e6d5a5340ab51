* bench supply, trim code pins and PTAT reference, for the macro and for its model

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
VIPTAT IPTAT iptat_sink 0
BIPTAT iptat_sink 0 I=50u*(temper+273.15)/300.15
RIPTAT iptat_sink 0 1Meg
CIPTAT iptat_sink 0 0.5p
