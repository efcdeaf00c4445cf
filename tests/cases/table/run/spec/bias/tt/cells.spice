* The cells of bench bias
* wolra_bias
.subckt wolra_bias A B
.ends
