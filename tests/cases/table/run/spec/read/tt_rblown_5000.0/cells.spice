* The cells of bench read
* wolra_col, extracted by Magic
.subckt wolra_col A B
.ends
* wolra_bias
.subckt wolra_bias A B
.ends
