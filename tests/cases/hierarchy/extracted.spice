* extracted core: flat, with the inner nets named x1_n
.subckt ctl A VSS
XM1 A A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
.subckt core_cell A B EMF EMR VSS
X0 B xstagef_base EMF VSS npn13g2 nx=1
X1 A xstager_base EMR VSS npn13g2 nx=1
X2 A xstagef_base cap_cmim l=24u w=19.5u
X3 VSS VSS VSS VSS npn13g2 nx=1
.ends
