.subckt limnand_comparator INP INM SAE SAEB Q QB VDD VSS

* INPUT PAIR
* SAE is on the upper NMOS so that the input device's drain stays low when SAE
* rises. The input NMOS is long, so it sets the pull-down current and the race
* follows the input even with VREF near VDD, where the input PMOS is off.
XMI0A down_p SAE stack_p VSS sg13_lv_nmos w=4.0u l=0.13u   $ wide, so its threshold shares little of the current
XMI0B stack_p INP VSS VSS sg13_lv_nmos w=2.0u l=0.7u    $ 1.4 um2, bounded by the VREF time constant
XMI0C down_p SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI0D down_p INP VDD VDD sg13_lv_pmos w=1.2u l=1.0u     $ weak, and its overlap offsets part of the kickback
XMI1A down_m SAE stack_m VSS sg13_lv_nmos w=4.0u l=0.13u
XMI1B stack_m INM VSS VSS sg13_lv_nmos w=2.0u l=0.7u
XMI1C down_m SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI1D down_m INM VDD VDD sg13_lv_pmos w=1.2u l=1.0u

* DRIVE GATES
* The SAEB NMOS is wide so that the drive threshold is set by the matched
* pair below it. At 0.75 VDD the input pair is far above threshold, so the
* drive pair's mismatch reaches the input almost undivided, and its area
* (2 um2 each) is what brings sigma under 9 mV. Its gate load on the down
* nodes costs about 2 pJ a read.
XMI2A drive_p SAEB mid_p VSS sg13_lv_nmos w=3.0u l=0.13u
XMI2B mid_p down_p VSS VSS sg13_lv_nmos w=4.0u l=0.5u
XMI2C drive_p SAEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI2D drive_p down_p VDD VDD sg13_lv_pmos w=4.0u l=0.5u
XMI3A drive_m SAEB mid_m VSS sg13_lv_nmos w=3.0u l=0.13u
XMI3B mid_m down_m VSS VSS sg13_lv_nmos w=4.0u l=0.5u
XMI3C drive_m SAEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI3D drive_m down_m VDD VDD sg13_lv_pmos w=4.0u l=0.5u

* CROSS-COUPLED CORE
XMI4A core_p core_m tail_p VSS sg13_lv_nmos w=1.5u l=0.25u
XMI4B tail_p drive_p VSS VSS sg13_lv_nmos w=1.5u l=0.25u
XMI4C core_p core_m VDD VDD sg13_lv_pmos w=1.5u l=0.25u
XMI4D core_p drive_p VDD VDD sg13_lv_pmos w=1.5u l=0.25u
XMI5A core_m core_p tail_m VSS sg13_lv_nmos w=1.5u l=0.25u
XMI5B tail_m drive_m VSS VSS sg13_lv_nmos w=1.5u l=0.25u
XMI5C core_m core_p VDD VDD sg13_lv_pmos w=1.5u l=0.25u
XMI5D core_m drive_m VDD VDD sg13_lv_pmos w=1.5u l=0.25u

* OUTPUT LATCH
* Kept small because its gate load on the core depends on the stored bit, and
* a large latch makes the offset follow the previous read.
XMI6A Q QB hold_p VSS sg13_lv_nmos w=0.3u l=0.13u
XMI6B hold_p core_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI6C Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI6D Q core_p VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI7A QB Q hold_m VSS sg13_lv_nmos w=0.3u l=0.13u
XMI7B hold_m core_m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI7C QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI7D QB core_m VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* WIRE LOADS
* About 4 um of Metal1 on each internal net and 8 um on the outputs.
CDOWNP down_p VSS 0.28f
CDOWNM down_m VSS 0.28f
CDRIVEP drive_p VSS 0.28f
CDRIVEM drive_m VSS 0.28f
CCOREP core_p VSS 0.28f
CCOREM core_m VSS 0.28f
CQ Q VSS 0.55f
CQB QB VSS 0.55f

.ends
