** small block for the layout tests, xschem style
.subckt transconductor VDD VSS INP INN OUT IBIAS
*.iopin VDD
*.iopin VSS
*.ipin INP
*.ipin INN
*.opin OUT
*.ipin IBIAS
XM1A D1 INP M1_1 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM1B M1_1 INP S1 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM2A D2 INN M2_1 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM2B M2_1 INN S2 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM3 VDD INN S1 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM4 VDD INP S2 VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM17 IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM15 S1 IBIAS VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM16 S2 IBIAS VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM12 OUT D2 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM5 D1 D1 VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM6 D2 D2 VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM9 OUT D1 VDD VDD sg13_hv_pmos
+ w=10u l=2u ng=2 m=1
XMC1 VBP VBP VDD VDD sg13_hv_pmos w=4u l=10u ng=1 m=1
.ends
.end
