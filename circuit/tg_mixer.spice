.subckt tg_mixer in in_b clk clk_b out vdd vss
XMN1 in clk out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ on-resistance far below the first filter resistor
XMP1 in clk_b out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the nmos, even on-resistance
XMN2 in_b clk_b out vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 in_b clk out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends tg_mixer
