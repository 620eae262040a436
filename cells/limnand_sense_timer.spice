.subckt limnand_sense_timer SAEI VREF SAE SAEB VDD VSS

* SENSE ENABLE
XBSA SAE SAEI VDD VSS sg13g2_buf_8

* RACE REPLICA
* The comparator's input NAND with VREF on its input, so its output falls as the INM
* side of every comparator does. That side wins a read-0, which is the slower read.
* The input NMOS is narrower than the comparator's, so the replica finishes its race
* later than every comparator by a share of the race time.
XMRA rdown SAE rstack VSS sg13_lv_nmos w=4.0u l=0.13u
XMRB rstack VREF VSS VSS sg13_lv_nmos w=1.4u l=0.7u    $ 0.7 of the comparator's width
XMRC rdown SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRD rdown VREF VDD VDD sg13_lv_pmos w=1.2u l=1.0u

* REPLICA DRIVE GATE
* The comparator's drive gate with its SAEB input held high, loaded by a copy of the
* core gate that it drives.
XMR2A rdrive VDD rmid VSS sg13_lv_nmos w=3.0u l=0.13u
XMR2B rmid rdown VSS VSS sg13_lv_nmos w=4.0u l=0.5u
XMR2C rdrive VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMR2D rdrive rdown VDD VDD sg13_lv_pmos w=4.0u l=0.5u
XMR4A rcore VDD rtail VSS sg13_lv_nmos w=1.5u l=0.25u
XMR4B rtail rdrive VSS VSS sg13_lv_nmos w=1.5u l=0.25u
XMR4C rcore VDD VDD VDD sg13_lv_pmos w=1.5u l=0.25u
XMR4D rcore rdrive VDD VDD sg13_lv_pmos w=1.5u l=0.25u

* SENSE END
* SAEB falls once the replica's drive node rises, and rises again with SAEI.
XSB SAEBI SAEI rdrive VDD VSS sg13g2_nand2_1
XBSB SAEB SAEBI VDD VSS sg13g2_buf_8

* WIRE LOADS
CDOWN rdown VSS 0.28f
CDRIVE rdrive VSS 0.28f

.ends
