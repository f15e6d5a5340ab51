* schematic core: leaves below the core, one of them with a bus of units
.subckt ctl A VSS
XM1 A A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
.subckt stage IN OUT EMIT VSS
XQ0 OUT IN EMIT VSS npn13G2 Nx=1
+ selft=1
XQ1 OUT IN EMIT VSS npn13G2 Nx=1 selft=1
* XQ9 OUT IN EMIT VSS npn13G2 Nx=1
.ends
.subckt bias OUT VSS
XQR[1] OUT OUT VSS VSS npn13G2 Nx=1
XQR[0] OUT OUT VSS VSS npn13G2 Nx=1
.ends
.subckt core_cell A B EMF EMR VSS
Xbias A VSS bias
Xstagef A B EMF VSS stage
Xstager B A EMR VSS stage
.ends
