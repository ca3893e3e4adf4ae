* wide_finger.spice   pump tail left as one wide finger
.subckt wide_finger vdda vss pbias en_n tail out
XMTAIL tail_sw pbias vdda vdda sg13_lv_pmos w=21.6u l=1u ng=1 m=1
XMEN tail en_n tail_sw vdda sg13_lv_pmos w=21.6u l=0.13u ng=4 m=1
XMPAIR out tail tail vdda sg13_lv_pmos w=16.2u l=0.35u ng=2
+ m=2
XMSINK out out vss vss sg13_lv_nmos w=20u l=0.3u ng=2 m=1
XMVAR out tail out vss sg13_lv_nmos w=18.0u l=0.5u ng=10 m=1 rfmode=1
XINV out tail vdda vss sg13g2_inv_1
.ends
