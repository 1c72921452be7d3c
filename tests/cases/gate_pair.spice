* gate_pair written out flat: x1 = !(A&B&C), x2 = !(mid&A&C), A next to the output in both stacks
.subckt gate_pair VDD VSS A B C Y
M1 mid A VDD VDD pmos_rvt l=20n nfin=2
M2 mid B VDD VDD pmos_rvt l=20n nfin=2
M3 mid C VDD VDD pmos_rvt l=20n nfin=2
M4 mid A n1 VSS nmos_rvt l=20n nfin=3
M5 n1 B n2 VSS nmos_rvt l=20n nfin=3
M6 n2 C VSS VSS nmos_rvt l=20n nfin=3
M7 Y mid VDD VDD pmos_rvt l=20n nfin=4
M8 Y A VDD VDD pmos_rvt l=20n nfin=4
M9 Y C VDD VDD pmos_rvt l=20n nfin=4
M10 Y mid n3 VSS nmos_rvt l=20n nfin=1
M11 n3 A n4 VSS nmos_rvt l=20n nfin=1
M12 n4 C VSS VSS nmos_rvt l=20n nfin=1
.ends
.end
