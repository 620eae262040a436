.subckt limnand_write_driver DIN WE WBL WBLB VDD VSS

* DATA INVERTER
XMPI DINB DIN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNI DINB DIN VSS VSS sg13_lv_nmos w=0.20u l=0.13u

* WBL DRIVER, LOW FOR DIN = 0
XMPWE WBL WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u      ; holds WBL high while idle
XMPD WBL DINB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNWE WBL WE NWBL VSS sg13_lv_nmos w=0.60u l=0.13u     ; WBL to 10% in 0.2 ns at sf_cold
XMND NWBL DINB VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* WBLB DRIVER, LOW FOR DIN = 1
XMPWEB WBLB WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMPDB WBLB DIN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMNWEB WBLB WE NWBLB VSS sg13_lv_nmos w=0.60u l=0.13u
XMNDB NWBLB DIN VSS VSS sg13_lv_nmos w=0.60u l=0.13u

.ends limnand_write_driver
