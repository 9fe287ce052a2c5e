* code pins from a_index and b_index, through 50 ohm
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
Ra0 a0_source a0 50
Ra1 a1_source a1 50
Rat0 at0_source at0 50
Rat1 at1_source at1 50
Rat2 at2_source at2 50
Rb0 b0_source b0 50
Rb1 b1_source b1 50
Rbt0 bt0_source bt0 50
Rbt1 bt1_source bt1 50
Rbt2 bt2_source bt2 50
