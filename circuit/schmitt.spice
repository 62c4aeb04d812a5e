.subckt schmitt in out vdd vss
XMN1 bottom in vss vss sg13_lv_nmos w=0.6u l=0.8u ng=1 $ long, limits current while the input sits mid-rail
XMN2 trip in bottom vss sg13_lv_nmos w=0.6u l=0.3u ng=1 $ short, little input capacitance
XMN3 vdd trip bottom vss sg13_lv_nmos w=0.6u l=0.55u ng=1 $ against mn1, sets the upper threshold
XMP1 top in vdd vdd sg13_lv_pmos w=0.4u l=0.8u ng=1 $ centres the thresholds on mid-rail
XMP2 trip in top vdd sg13_lv_pmos w=0.4u l=0.3u ng=1
XMP3 vss trip top vdd sg13_lv_pmos w=0.4u l=5u ng=1 $ weak feedback keeps hysteresis flat over corners

XMN4 out trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the counter input flop
XMP4 out trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* wire loads
xw1 trip vss cparasitic c=1f
xw2 bottom vss cparasitic c=0.5f
xw3 top vss cparasitic c=0.5f
xw4 out vss cparasitic c=2f
.ends schmitt
