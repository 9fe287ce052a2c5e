* The cells of bench nyquist
* precursor
.subckt precursor xp xn yp yn a0 a1 at0 at1 at2 vreg vss
.ends
* input_bias
.subckt input_bias inp inn xp xn bypass_h vreg vss
.ends
