* COMPARATORS
* Sixteen comparators on RBL and VREF, each with the DOUT buffer and its twin, and one
* sg13g2_inv_1 on DOUT.
XSA0 rbl0 vref sae saeb q0 qb0 vdd 0 limnand_comparator
XSA1 rbl1 vref sae saeb q1 qb1 vdd 0 limnand_comparator
XSA2 rbl2 vref sae saeb q2 qb2 vdd 0 limnand_comparator
XSA3 rbl3 vref sae saeb q3 qb3 vdd 0 limnand_comparator
XSA4 rbl4 vref sae saeb q4 qb4 vdd 0 limnand_comparator
XSA5 rbl5 vref sae saeb q5 qb5 vdd 0 limnand_comparator
XSA6 rbl6 vref sae saeb q6 qb6 vdd 0 limnand_comparator
XSA7 rbl7 vref sae saeb q7 qb7 vdd 0 limnand_comparator
XSA8 rbl8 vref sae saeb q8 qb8 vdd 0 limnand_comparator
XSA9 rbl9 vref sae saeb q9 qb9 vdd 0 limnand_comparator
XSA10 rbl10 vref sae saeb q10 qb10 vdd 0 limnand_comparator
XSA11 rbl11 vref sae saeb q11 qb11 vdd 0 limnand_comparator
XSA12 rbl12 vref sae saeb q12 qb12 vdd 0 limnand_comparator
XSA13 rbl13 vref sae saeb q13 qb13 vdd 0 limnand_comparator
XSA14 rbl14 vref sae saeb q14 qb14 vdd 0 limnand_comparator
XSA15 rbl15 vref sae saeb q15 qb15 vdd 0 limnand_comparator
XDO0 dout0 q0 vdd 0 sg13g2_buf_2
XDO1 dout1 q1 vdd 0 sg13g2_buf_2
XDO2 dout2 q2 vdd 0 sg13g2_buf_2
XDO3 dout3 q3 vdd 0 sg13g2_buf_2
XDO4 dout4 q4 vdd 0 sg13g2_buf_2
XDO5 dout5 q5 vdd 0 sg13g2_buf_2
XDO6 dout6 q6 vdd 0 sg13g2_buf_2
XDO7 dout7 q7 vdd 0 sg13g2_buf_2
XDO8 dout8 q8 vdd 0 sg13g2_buf_2
XDO9 dout9 q9 vdd 0 sg13g2_buf_2
XDO10 dout10 q10 vdd 0 sg13g2_buf_2
XDO11 dout11 q11 vdd 0 sg13g2_buf_2
XDO12 dout12 q12 vdd 0 sg13g2_buf_2
XDO13 dout13 q13 vdd 0 sg13g2_buf_2
XDO14 dout14 q14 vdd 0 sg13g2_buf_2
XDO15 dout15 q15 vdd 0 sg13g2_buf_2
XDOB0 spare0 qb0 vdd 0 sg13g2_buf_2
XDOB1 spare1 qb1 vdd 0 sg13g2_buf_2
XDOB2 spare2 qb2 vdd 0 sg13g2_buf_2
XDOB3 spare3 qb3 vdd 0 sg13g2_buf_2
XDOB4 spare4 qb4 vdd 0 sg13g2_buf_2
XDOB5 spare5 qb5 vdd 0 sg13g2_buf_2
XDOB6 spare6 qb6 vdd 0 sg13g2_buf_2
XDOB7 spare7 qb7 vdd 0 sg13g2_buf_2
XDOB8 spare8 qb8 vdd 0 sg13g2_buf_2
XDOB9 spare9 qb9 vdd 0 sg13g2_buf_2
XDOB10 spare10 qb10 vdd 0 sg13g2_buf_2
XDOB11 spare11 qb11 vdd 0 sg13g2_buf_2
XDOB12 spare12 qb12 vdd 0 sg13g2_buf_2
XDOB13 spare13 qb13 vdd 0 sg13g2_buf_2
XDOB14 spare14 qb14 vdd 0 sg13g2_buf_2
XDOB15 spare15 qb15 vdd 0 sg13g2_buf_2
XL0 load0 dout0 vdd 0 sg13g2_inv_1
XL1 load1 dout1 vdd 0 sg13g2_inv_1
XL2 load2 dout2 vdd 0 sg13g2_inv_1
XL3 load3 dout3 vdd 0 sg13g2_inv_1
XL4 load4 dout4 vdd 0 sg13g2_inv_1
XL5 load5 dout5 vdd 0 sg13g2_inv_1
XL6 load6 dout6 vdd 0 sg13g2_inv_1
XL7 load7 dout7 vdd 0 sg13g2_inv_1
XL8 load8 dout8 vdd 0 sg13g2_inv_1
XL9 load9 dout9 vdd 0 sg13g2_inv_1
XL10 load10 dout10 vdd 0 sg13g2_inv_1
XL11 load11 dout11 vdd 0 sg13g2_inv_1
XL12 load12 dout12 vdd 0 sg13g2_inv_1
XL13 load13 dout13 vdd 0 sg13g2_inv_1
XL14 load14 dout14 vdd 0 sg13g2_inv_1
XL15 load15 dout15 vdd 0 sg13g2_inv_1
