* chopclk_cells.spice    kit cell pin orders with stand-in bodies
.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN1 net2 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP0 net4 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP1 net4 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN2 X net4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 X net4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN3 Q Db VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN4 Q_N Q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
