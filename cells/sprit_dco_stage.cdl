* Written by `python -m sprit.schematic` from sprit/library.py; do not edit.
.SUBCKT sprit_dco_stage A T0 T1 T2 T3 Y VBN VBP VDD VSS
*.PININFO A:I T0:I T1:I T2:I T3:I Y:O VBN:B VBP:B VDD:B VSS:B
MNA Y A ns VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MPA Y A ps VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MNL0 ns gnb VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL1 ns gn0 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL2 ns gn1 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL3 ns gn2 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL4 ns gn3 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MPL0 ps VBP VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL1 ps gp0 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL2 ps gp1 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL3 ps gp2 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL4 ps gp3 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPH Y VDD VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNGNB gnb VDD VBN VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGNB gnb VSS VBN VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNCNB gnb VSS VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MNI0 tb0 T0 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPI0 tb0 T0 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNGN0 gn0 T0 VBN VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGN0 gn0 tb0 VBN VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNCN0 gn0 tb0 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MNGP0 gp0 T0 VBP VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGP0 gp0 tb0 VBP VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MPCP0 gp0 T0 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNI1 tb1 T1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPI1 tb1 T1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNGN1 gn1 T1 VBN VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGN1 gn1 tb1 VBN VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNCN1 gn1 tb1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MNGP1 gp1 T1 VBP VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGP1 gp1 tb1 VBP VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MPCP1 gp1 T1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNI2 tb2 T2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPI2 tb2 T2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNGN2 gn2 T2 VBN VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGN2 gn2 tb2 VBN VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNCN2 gn2 tb2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MNGP2 gp2 T2 VBP VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGP2 gp2 tb2 VBP VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MPCP2 gp2 T2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNI3 tb3 T3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPI3 tb3 T3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNGN3 gn3 T3 VBN VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGN3 gn3 tb3 VBN VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MNCN3 gn3 tb3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MNGP3 gp3 T3 VBP VSS sg13_lv_nmos m=1 w=0.30u l=130.00n ng=1
MPGP3 gp3 tb3 VBP VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
MPCP3 gp3 T3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=130.00n ng=1
.ENDS
