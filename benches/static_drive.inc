* enable and static code pins for the link and power benches
.param t_enable=5n
.param a_index=13
.param b_index=0

Ven en_source vss PWL(0 0 {t_enable} 0 {t_enable + 50p} {vddl})

* set the code pins from the code indices (a in half units, b in units)
Va0 a0_source vss {vddl * (a_index - 2 * floor(a_index / 2))}
Va1 a1_source vss {vddl * (floor(a_index / 2) - 2 * floor(a_index / 4))}
Vat0 at0_source vss {vddl * (floor(a_index / 4) > 0.5 ? 1 : 0)}
Vat1 at1_source vss {vddl * (floor(a_index / 4) > 1.5 ? 1 : 0)}
Vat2 at2_source vss {vddl * (floor(a_index / 4) > 2.5 ? 1 : 0)}
Vb0 b0_source vss {vddl * (b_index - 2 * floor(b_index / 2))}
Vb1 b1_source vss {vddl * (floor(b_index / 2) - 2 * floor(b_index / 4))}
Vbt0 bt0_source vss {vddl * (floor(b_index / 4) > 0.5 ? 1 : 0)}
Vbt1 bt1_source vss {vddl * (floor(b_index / 4) > 1.5 ? 1 : 0)}
Vbt2 bt2_source vss {vddl * (floor(b_index / 4) > 2.5 ? 1 : 0)}
