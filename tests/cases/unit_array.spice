* one line of m=16 and the same sixteen unit devices written out
.subckt one D G VSS
NMU D G VSS VSS nmos_slvt l=2u nfin=1 m=16
.ends
.subckt sixteen D G VSS
NMU_0 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_1 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_2 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_3 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_4 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_5 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_6 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_7 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_8 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_9 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_10 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_11 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_12 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_13 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_14 D G VSS VSS nmos_slvt l=2u nfin=1
NMU_15 D G VSS VSS nmos_slvt l=2u nfin=1
.ends
