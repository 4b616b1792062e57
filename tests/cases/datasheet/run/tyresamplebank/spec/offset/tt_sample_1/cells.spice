* The cells of bench offset
* tsb_array, extracted by Magic
.subckt tsb_array VCM SUM OUT
.ends
