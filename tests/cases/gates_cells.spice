* ----------------------------------------------------------------------------
* gates_cells.spice   Pin orders of a few sg13g2 standard cells
* ----------------------------------------------------------------------------

.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1

.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends sg13g2_nand2_1

.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends sg13g2_nor2b_1

* pin list continued on a second line
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends sg13g2_dfrbpq_1

.subckt sg13g2_tiehi L_HI VDD VSS
.ends sg13g2_tiehi
