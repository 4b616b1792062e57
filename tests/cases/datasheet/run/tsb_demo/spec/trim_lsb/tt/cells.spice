* The cells of bench trim_lsb
* tsb_bias
.subckt tsb_bias VBP VBN VDD VSS
.ends
* tsb_readamp
.subckt tsb_readamp VCM SUM OUT
.ends
