* datasheet codes, from make datasheet-codes (a_index in half units of code a)
.param a_index=6
.param b_index=4
