.subckt limnand_precharge RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 PRE_N VDD VSS

* COLUMN 0
XMPRE0 RBL0 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u      ; 0.83 ns from 0 V to 95% at sf_cold
XMKP0 KEEP_N0 RBL0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u     ; trips near VDD/2
XMKN0 KEEP_N0 RBL0 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP0 RBL0 KEEP_N0 VDD VDD sg13_lv_pmos w=0.15u l=2.00u   ; 1/13 of a read stack at sf_cold

* COLUMN 1
XMPRE1 RBL1 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP1 KEEP_N1 RBL1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN1 KEEP_N1 RBL1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP1 RBL1 KEEP_N1 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 2
XMPRE2 RBL2 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP2 KEEP_N2 RBL2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN2 KEEP_N2 RBL2 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP2 RBL2 KEEP_N2 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 3
XMPRE3 RBL3 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP3 KEEP_N3 RBL3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN3 KEEP_N3 RBL3 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP3 RBL3 KEEP_N3 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 4
XMPRE4 RBL4 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP4 KEEP_N4 RBL4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN4 KEEP_N4 RBL4 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP4 RBL4 KEEP_N4 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 5
XMPRE5 RBL5 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP5 KEEP_N5 RBL5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN5 KEEP_N5 RBL5 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP5 RBL5 KEEP_N5 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 6
XMPRE6 RBL6 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP6 KEEP_N6 RBL6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN6 KEEP_N6 RBL6 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP6 RBL6 KEEP_N6 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 7
XMPRE7 RBL7 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP7 KEEP_N7 RBL7 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN7 KEEP_N7 RBL7 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP7 RBL7 KEEP_N7 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 8
XMPRE8 RBL8 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP8 KEEP_N8 RBL8 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN8 KEEP_N8 RBL8 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP8 RBL8 KEEP_N8 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 9
XMPRE9 RBL9 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP9 KEEP_N9 RBL9 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN9 KEEP_N9 RBL9 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP9 RBL9 KEEP_N9 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 10
XMPRE10 RBL10 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP10 KEEP_N10 RBL10 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN10 KEEP_N10 RBL10 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP10 RBL10 KEEP_N10 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 11
XMPRE11 RBL11 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP11 KEEP_N11 RBL11 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN11 KEEP_N11 RBL11 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP11 RBL11 KEEP_N11 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 12
XMPRE12 RBL12 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP12 KEEP_N12 RBL12 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN12 KEEP_N12 RBL12 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP12 RBL12 KEEP_N12 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 13
XMPRE13 RBL13 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP13 KEEP_N13 RBL13 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN13 KEEP_N13 RBL13 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP13 RBL13 KEEP_N13 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 14
XMPRE14 RBL14 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP14 KEEP_N14 RBL14 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN14 KEEP_N14 RBL14 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP14 RBL14 KEEP_N14 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* COLUMN 15
XMPRE15 RBL15 PRE_N VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMKP15 KEEP_N15 RBL15 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMKN15 KEEP_N15 RBL15 VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XMKEEP15 RBL15 KEEP_N15 VDD VDD sg13_lv_pmos w=0.15u l=2.00u

.ends limnand_precharge
