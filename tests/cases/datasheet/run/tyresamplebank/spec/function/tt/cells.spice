* The cells of bench function
* tsb_array, extracted by Magic
.subckt tsb_array VCM SUM OUT
.ends
* tsb_readamp, extracted by Magic
.subckt tsb_readamp VCM SUM OUT
.ends
* tsb_bias
.subckt tsb_bias VBP VBN VDD VSS
.ends
