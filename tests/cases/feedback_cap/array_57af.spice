* stand-in extracted array: cell 0 selected through resistors, 57 aF planted from OUT to SUM and T
.subckt tsb_array VCM SUM OUT L0 L1 L2 L3 WT0 WT1 WT2 WT3 WB0 WB1 WB2 WB3 WBN0 WBN1 WBN2 WBN3 RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9 RT10 RT11 RT12 RT13 RT14 RT15 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15 RBN0 RBN1 RBN2 RBN3 RBN4 RBN5 RBN6 RBN7 RBN8 RBN9 RBN10 RBN11 RBN12 RBN13 RBN14 RBN15 VDD VSS
R0 SUM xcell0_t 3k
R1 OUT xcell0_b 1k
X3 xcell0_t xcell0_b cap_cmim l=36.5u w=36.5u
Cw0 xcell0_b xcell0_t 3.2143f
Cw1 SUM OUT 37a
Cw2 OUT xcell0_t 20a
Cw3 VSS xcell0_b 16f
Cw4 VSS xcell0_t 6f
Cw5 SUM VSS 200f
.ends tsb_array
