*=====================================================================
* tsb_top.spice   four-channel, four-deep analog sample memory
*=====================================================================
.subckt tsb_top VDD VSS VCM VIN0 VIN1 VIN2 VIN3 VOUT CLK WR RD D1 D0 C1 C0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD

* bias and trim
Xbias     VBP VBN PDQ PDQN VDD VSS tsb_bias
Xtrim     VCM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBN TA TB PDQ PDQN VDD VSS tsb_trimdac

* power-down
Xpower    PD WR RD IDLE WRG RDG PDQ PDQN VDD VSS tsb_power

* timing and decode
Xclkgen   CLK PHE PHL PHR IDLE VDD VSS tsb_clkgen
Xselect   D1 D0 C1 C0 WRG RDG PHE PHL PHR IDLE
+ WT0 WT1 WT2 WT3 WB0 WB1 WB2 WB3 WBN0 WBN1 WBN2 WBN3
+ RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9 RT10 RT11 RT12 RT13 RT14 RT15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ RBN0 RBN1 RBN2 RBN3 RBN4 RBN5 RBN6 RBN7 RBN8 RBN9 RBN10 RBN11 RBN12 RBN13 RBN14 RBN15
+ ZR VDD VSS tsb_select

* cells and read amplifier, VOUT is the OUT bus
Xarray    VCM SUM VOUT VIN0 VIN1 VIN2 VIN3
+ WT0 WT1 WT2 WT3 WB0 WB1 WB2 WB3 WBN0 WBN1 WBN2 WBN3
+ RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9 RT10 RT11 RT12 RT13 RT14 RT15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ RBN0 RBN1 RBN2 RBN3 RBN4 RBN5 RBN6 RBN7 RBN8 RBN9 RBN10 RBN11 RBN12 RBN13 RBN14 RBN15
+ VDD VSS tsb_array
Xreadamp  VCM SUM VOUT ZR VBP TA TB PDQ PDQN VDD VSS tsb_readamp
.ends tsb_top
