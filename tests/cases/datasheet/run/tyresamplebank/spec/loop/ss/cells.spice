* The cells of bench loop
* tsb_readamp, extracted by Magic
.subckt tsb_readamp VCM SUM OUT
.ends
* tsb_bias
.subckt tsb_bias VBP VBN VDD VSS
.ends
