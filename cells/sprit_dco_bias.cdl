* Written by `python -m sprit.schematic` from sprit/library.py; do not edit.
.SUBCKT sprit_dco_bias T0 T1 T2 T3 VBN VBP VDD VSS
*.PININFO T0:I T1:I T2:I T3:I VBN:B VBP:B VDD:B VSS:B
XR0 VDD VBN VSS rppd w=0.50u l=26.00u m=1 b=0
MPS0 r0 tb0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XR1 r0 VBN VSS rppd w=0.50u l=26.00u m=1 b=0
MPS1 r1 tb1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XR2 r1 VBN VSS rppd w=0.50u l=26.00u m=1 b=0
MPS2 r2 tb2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XR3 r2 VBN VSS rppd w=0.50u l=26.00u m=1 b=0
MPS3 r3 tb3 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
XR4 r3 VBN VSS rppd w=0.50u l=26.00u m=1 b=0
MNA1 VBN VDD ns1 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MNL0A ns1 VBN VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL1A ns1 gn0 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL2A ns1 gn1 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL3A ns1 gn2 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL4A ns1 gn3 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MPA2 VBP VSS ps2 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MNA2 VBP VDD ns2 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MNL0B ns2 VBN VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL1B ns2 gn0 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL2B ns2 gn1 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL3B ns2 gn2 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MNL4B ns2 gn3 VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=3
MPL0B ps2 VBP VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL1B ps2 gp0 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL2B ps2 gp1 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL3B ps2 gp2 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
MPL4B ps2 gp3 VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=3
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
MNDC VSS VBN VSS VSS sg13_lv_nmos m=1 w=25.00u l=1000.00n ng=1
MPDC VDD VBP VDD VDD sg13_lv_pmos m=1 w=40.00u l=1000.00n ng=1
.ENDS
