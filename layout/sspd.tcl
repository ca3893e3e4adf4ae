# ------------------------------------------------------------------------------
# sspd.tcl   layout of the sampler pair and its pumps
# ------------------------------------------------------------------------------

set pdk    $::env(PDK_ROOT)/ihp-sg13g2
set outdir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir

# ==============================================================================
# Sizes: total width, length and fingers of one transistor
# ==============================================================================
# Members of one drawn device share a finger width, so pairs change together.
# Input pairs and dump buffer pairs are drawn ABBA and need two fingers each.

set size(bias_n)              {0.5    1.0   1}   ;# MNB MNM
set size(bias_p)              {1.0    1.0   1}   ;# MPB
set size(switch_a)            {12.0   0.13  4}   ;# MSAP MSAN
set size(dummy_a)             {6.0    0.13  2}   ;# MDAP MDAN
set size(switch_b)            {12.0   0.13  4}   ;# MSBP MSBN
set size(dummy_b)             {6.0    0.13  2}   ;# MDBP MDBN
set size(pump_a_tail)         {58.5   0.5   13}  ;# MPTA
set size(pump_a_tail_ref)     {4.5    0.5   1}   ;# MPTR
set size(pump_a_tail_set)     {0.5    1.0   1}   ;# MNT, two of them
set size(pump_a_tail_off)     {1.0    0.13  1}   ;# MPEN
set size(pump_a_in)           {16.2   0.35  2}   ;# MP1A MP2A
set size(pump_a_mirror_n)     {6.48   0.3   2}   ;# MN1A MN2A MN3A MN4A
set size(pump_a_mirror_p)     {12.96  0.3   2}   ;# MP3A MP4A
set size(pump_a_steer_n)      {2.0    0.13  1}   ;# MTOA MTDA
set size(pump_a_steer_p)      {4.0    0.13  1}   ;# MTOPA MTDPA
set size(pump_a_dump_in_n)    {6.0    0.5   2}   ;# MB1A MB2A
set size(pump_a_dump_load_p)  {1.0    0.5   1}   ;# MB3A MB4A
set size(pump_a_dump_tail_n)  {0.5    1.0   1}   ;# MB5A
set size(pump_a_dump_in_p)    {12.0   0.5   2}   ;# MB6A MB7A
set size(pump_a_dump_load_n)  {0.5    0.5   1}   ;# MB8A MB9A
set size(pump_a_dump_tail_p)  {1.0    1.0   1}   ;# MB10A
set size(pump_b_tail)         {4.0    1.0   2}   ;# MPTB
set size(pump_b_enable)       {4.0    0.13  2}   ;# MPEB
set size(pump_b_in)           {16.2   0.35  2}   ;# MP1B MP2B
set size(pump_b_mirror_n)     {1.2    0.3   2}   ;# MN1B MN2B MN3B MN4B
set size(pump_b_mirror_p)     {2.4    0.3   2}   ;# MP3B MP4B
set size(pump_b_steer_n)      {1.0    0.13  1}   ;# MTOB MTDB
set size(pump_b_steer_p)      {2.0    0.13  1}   ;# MTOPB MTDPB
set size(pump_b_dump_in_n)    {6.0    0.5   2}   ;# MB1B MB2B
set size(pump_b_dump_load_p)  {1.0    0.5   1}   ;# MB3B MB4B
set size(pump_b_dump_tail_n)  {0.5    1.0   1}   ;# MB5B
set size(pump_b_dump_in_p)    {12.0   0.5   2}   ;# MB6B MB7B
set size(pump_b_dump_load_n)  {0.5    0.5   1}   ;# MB8B MB9B
set size(pump_b_dump_tail_p)  {1.0    1.0   1}   ;# MB10B
set size(ramp_p)              {1.0    0.13  1}   ;# MRP
set size(ramp_n)              {2.0    0.13  1}   ;# MRN
set size(ramp_starve)         {2.0    0.5   1}   ;# MRS
set size(window_source)       {1.0    1.0   1}   ;# MWU, six of them
set size(window_steer_p)      {4.0    0.13  1}   ;# MWS1 MWS3
set size(window_steer_n)      {2.0    0.13  1}   ;# MWS2 MWS4
set size(window_dump)         {4.0    0.5   1}   ;# MWK
set size(window_drain)        {0.5    1.0   1}   ;# MWD

# resistors: width, length; capacitors: side
set size(r_bias_a)            {0.5    5.5}       ;# RBAP RBAN
set size(r_bias_b)            {0.5    5.5}       ;# RBBP RBBN
set size(r_vcm_top)           {0.5    40.6}      ;# RVT
set size(r_vcm_bottom)        {0.5    13.5}      ;# RVB
set size(c_couple_a)          5.5                ;# CCAP CCAN
set size(c_couple_b)          5.5                ;# CCBP CCBN
set size(c_hold_a)            6.3                ;# CHAP CHAN
set size(c_hold_b)            6.6                ;# CHBP CHBN
set size(c_vcm)               25.0               ;# CVCM
set size(c_dump_a)            36.5               ;# CDA
set size(c_dump_b)            36.5               ;# CDB
set size(c_ramp)              5.5                ;# CR
set size(c_window)            25.8               ;# CW

# ==============================================================================
# Drawing rules used by the wiring
# ==============================================================================

set via_side     0.29
set stub_width   0.2
set track_width  0.29
set track_pitch  0.5
set channel_edge 0.8
set device_gap   1.0

# ==============================================================================
# Devices
# ==============================================================================
# mos NAME TYPE SIZE ROW {strip nets, left to right} {gate nets}
# Strips go down to the channel below the row and gates up to the channel above.

set devices {}
proc declare {name args} {
    lappend ::devices $name
    set ::device($name) $args
}
proc mos {name type key row strips gates} { declare $name mos $type $key $row $strips $gates }
proc res {name type key row top bottom}   { declare $name res $type $key $row $top $bottom }
proc cap {name key row top bottom}        { declare $name cap cap_cmim $key $row $top $bottom }
proc std {name cell row pins}             { declare $name std $cell {} $row $pins }

# bias mirror (MNB eight fingers between the two of MNM, MPB)
mos bias_n   nmos bias_n 1 {pbias vss ib_sspd vss ib_sspd vss ib_sspd vss ib_sspd vss pbias} \
    {ib_sspd ib_sspd ib_sspd ib_sspd ib_sspd ib_sspd ib_sspd ib_sspd ib_sspd ib_sspd}
mos bias_p   pmos bias_p 3 {pbias vdda pbias} {pbias pbias}

# samplers: switch MS between dummy MD fingers, bias resistor RB, caps CC and CH
proc alternate {first second fingers} {
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} { lappend strips [expr {$k % 2 ? $second : $first}] }
    return $strips
}

foreach {tag phase other} {ap refb ref an refb ref bp ref refb bn ref refb} {
    set s [string index $tag 0]
    set fingers [lindex $size(switch_$s) 2]
    mos sw_$tag  nmos switch_$s 4 [alternate x$tag hold_$tag $fingers] [lrepeat $fingers $phase]
    set fingers [lindex $size(dummy_$s) 2]
    mos dm_$tag  nmos dummy_$s 4 [lrepeat [expr {$fingers + 1}] hold_$tag] [lrepeat $fingers $other]
    res rb_$tag  rppd r_bias_$s 4 vcm x$tag
    cap cc_$tag  c_couple_$s 4 [expr {[string index $tag 1] eq "p" ? "tankp" : "tankn"}] x$tag
    cap ch_$tag  c_hold_$s 4 hold_$tag vss
}

# pumps: input pair and mirrors common-centroid, steering switches, dump buffer
foreach p {a b} P {A B} out {vcp vdll} {
    foreach key {in mirror_n dump_in_n dump_in_p} {
        if {[lindex $size(pump_${p}_$key) 2] != 2} { error "pump_${p}_$key is drawn ABBA and needs two fingers" }
    }
    # the transistor that the p-side hold drives sits inside, in both pumps
    if {$p eq "a"} {
        mos pair_a pmos pump_a_in 3 {load_a1 tail_a load_a2 tail_a load_a1} {hold_an hold_ap hold_ap hold_an}
    } else {
        mos pair_b pmos pump_b_in 3 {load_b2 tail_b load_b1 tail_b load_b2} {hold_bn hold_bp hold_bp hold_bn}
    }
    if {$p eq "a"} {
        mos mirror1_a nmos pump_a_mirror_n 1 {pump_a vss load_a1 vss pump_a} [lrepeat 4 load_a1]
    } else {
        # MN3B has two fingers as MN1B, and a dummy held off keeps the row as drawn
        mos mirror1_b nmos pump_b_mirror_n 1 {pump_b vss load_b1 vss pump_b vss} [concat [lrepeat 4 load_b1] vss]
    }
    mos mirror2_$p nmos pump_${p}_mirror_n 1 [list mirror_$p vss load_${p}2 vss mirror_$p] [lrepeat 4 load_${p}2]
    mos mirrorp_$p   pmos pump_${p}_mirror_p 3 [list pump_$p vdda mirror_$p vdda pump_$p] \
        [lrepeat 4 mirror_$p]
    # pump A's tail has its own bias and its enable on the gate, pump B's a switch below it
    set fingers [lindex $size(pump_${p}_tail) 2]
    if {$p eq "a"} {
        mos tail_a   pmos pump_a_tail 3 [alternate vdda tail_a $fingers] [lrepeat $fingers pbias_a]
    } else {
        mos tail_b   pmos pump_b_tail 3 [alternate vdda tail_b_sw $fingers] [lrepeat $fingers pbias]
        set fingers [lindex $size(pump_b_enable) 2]
        mos enable_b pmos pump_b_enable 3 [alternate tail_b tail_b_sw $fingers] [lrepeat $fingers en_b_n]
    }
    mos out_n_$p     nmos pump_${p}_steer_n 1 [list $out pump_$p] [list pulse_$p]
    mos dump_n_$p    nmos pump_${p}_steer_n 1 [list pump_$p dump_$p] [list pulse_${p}_n]
    mos out_p_$p     pmos pump_${p}_steer_p 3 [list $out pump_$p] [list pulse_${p}_n]
    mos dump_p_$p    pmos pump_${p}_steer_p 3 [list pump_$p dump_$p] [list pulse_$p]
    mos dump_in_n_$p nmos pump_${p}_dump_in_n 1 [list bn_$P bnt_$P dump_$p bnt_$P bn_$P] [list $out dump_$p dump_$p $out]
    mos dump_ld_p_$p pmos pump_${p}_dump_load_p 3 [list bn_$P vdda dump_$p] [list bn_$P bn_$P]
    mos dump_tl_n_$p nmos pump_${p}_dump_tail_n 1 [list bnt_$P vss] [list ib_sspd]
    mos dump_in_p_$p pmos pump_${p}_dump_in_p 3 [list bp_$P bpt_$P dump_$p bpt_$P bp_$P] [list $out dump_$p dump_$p $out]
    mos dump_ld_n_$p nmos pump_${p}_dump_load_n 1 [list bp_$P vss dump_$p] [list bp_$P bp_$P]
    mos dump_tl_p_$p pmos pump_${p}_dump_tail_p 3 [list bpt_$P vdda] [list pbias]
    cap cd_$p c_dump_$p 5 dump_$p vss
}

# pump A's tail bias: diode, current and enable
mos tail_ref_a   pmos pump_a_tail_ref 3 {pbias_a vdda} {pbias_a}
mos tail_set_a   nmos pump_a_tail_set 1 {pbias_a vss pbias_a} {ib_sspd ib_sspd}
mos tail_off_a   pmos pump_a_tail_off 3 {pbias_a vdda} {ss_en}

# vcm divider
res rvt  rhigh r_vcm_top 5 vdda vcm
res rvb  rhigh r_vcm_bottom 5 vss vcm
cap cvcm c_vcm 5 vcm vss

# window ramp
mos ramp_p      pmos ramp_p 3 {ramp vdda} {ref_d}
mos ramp_n      nmos ramp_n 1 {ramp starve} {ref_d}
mos ramp_s      nmos ramp_starve 1 {starve vss} {vw}
mos win_src     pmos window_source 3 {wsrc vdda wsrc vdda wsrc vdda wsrc} [lrepeat 6 pbias]
mos win_on_p    pmos window_steer_p 3 {vw wsrc} {pulse_a_n}
mos win_off_p   pmos window_steer_p 3 {wsrc wdump} {pulse_a}
mos win_on_n    nmos window_steer_n 1 {vw wsrc} {pulse_a}
mos win_off_n   nmos window_steer_n 1 {wsrc wdump} {pulse_a_n}
mos win_dump    nmos window_dump 1 {wdump vss} {wdump}
mos win_drain   nmos window_drain 1 {vw vss} {ib_sspd}
cap cr c_ramp 3 ramp vss
cap cw c_window 5 vw vss

# logic: pins are {pin net}
std fa1  sg13g2_fill_2         2 {}
std fa2  sg13g2_fill_1         2 {}
std enb  sg13g2_inv_1          2 {A dll_en Y en_b_n}
std ra   sg13g2_and2_1         2 {A ref B vdda X ref_en}
std sa   sg13g2_buf_4          2 {A ref_en X ref_d}
std fa3  sg13g2_fill_4         2 {}
std fa4  sg13g2_fill_2         2 {}
std fa5  sg13g2_fill_1         2 {}
std na   sg13g2_nand2_2        2 {A ref_d B win Y pulse_a_n}
std ia   sg13g2_inv_4          2 {A pulse_a_n Y pulse_a}
std rb   sg13g2_and2_1         2 {A refb B dll_en X refb_d}
std db1  sg13g2_dlygate4sd3_1  2 {A refb_d X refb_d1}
std db2  sg13g2_dlygate4sd3_1  2 {A refb_d1 X refb_d2}
std db3  sg13g2_dlygate4sd3_1  2 {A refb_d2 X refb_late}
std il   sg13g2_inv_1          2 {A refb_d Y refb_d_n}
std nb   sg13g2_nor3_1         2 {A refb_late B ref_in C refb_d_n Y pulse_b}
std ib   sg13g2_inv_1          2 {A pulse_b Y pulse_b_n}
std l1   sg13g2_inv_1          2 {A ramp Y late}
std l2   sg13g2_nor2b_1        2 {A late B_N ref_in Y win}

# ==============================================================================
# Standard cells: width and pin via {x y direction}
# ==============================================================================

array set cell_width {
    sg13g2_inv_1 1.44  sg13g2_and2_1 2.4  sg13g2_buf_1 1.92
    sg13g2_nand2_1 1.92  sg13g2_nor3_1 2.4  sg13g2_dlygate4sd3_1 4.32
    sg13g2_buf_4 3.84  sg13g2_nand2_2 2.88  sg13g2_inv_4 2.88
    sg13g2_nor2b_1 2.4  sg13g2_fill_1 0.48  sg13g2_fill_2 0.96  sg13g2_fill_4 1.92
}

# Pin B of nor3 and nand2_2 drops, because its via has no room beside the output's
array set cell_pin {
    sg13g2_inv_1,A          {0.47   1.685  u}
    sg13g2_inv_1,Y          {0.97   2.5    u}
    sg13g2_and2_1,A         {0.44   0.68   u}
    sg13g2_and2_1,B         {0.975  1.65   u}
    sg13g2_and2_1,X         {2.025  2.6    u}
    sg13g2_buf_1,A          {0.48   2.095  u}
    sg13g2_buf_1,X          {1.45   2.6    u}
    sg13g2_nand2_1,A        {1.435  1.685  u}
    sg13g2_nand2_1,B        {0.475  1.685  u}
    sg13g2_nand2_1,Y        {0.96   2.5    u}
    sg13g2_nor3_1,A         {0.48   1.68   u}
    sg13g2_nor3_1,B         {1.45   1.68   d}
    sg13g2_nor3_1,C         {1.95   1.68   u}
    sg13g2_nor3_1,Y         {1.09   2.52   u}
    sg13g2_dlygate4sd3_1,A  {0.6    1.745  u}
    sg13g2_dlygate4sd3_1,X  {3.84   2.6    u}
    sg13g2_buf_4,A          {2.925  1.68   u}
    sg13g2_buf_4,X          {1.895  2.6    u}
    sg13g2_nand2_2,A        {1.92   2.0    u}
    sg13g2_nand2_2,B        {0.96   1.67   d}
    sg13g2_nand2_2,Y        {0.98   2.83   u}
    sg13g2_inv_4,A          {1.24   1.71   u}
    sg13g2_inv_4,Y          {1.925  2.7    u}
    sg13g2_nor2b_1,A        {1.895  1.685  u}
    sg13g2_nor2b_1,B_N      {0.445  1.685  d}
    sg13g2_nor2b_1,Y        {1.49   0.9    d}
}

# ==============================================================================
# Floorplan: rows from the bottom, each a list out from the centre line
# ==============================================================================
# Sampler A and pump A go left and their B twins right, in mirrored order.
# Pump A's ramp and window sit beside its steering switches, next to the
# logic that drives them, and the ramp cap sits in the PMOS row beside the ramp.

set rows {1 2 3 4 5}
set channel_list {0 1 2 3 4 5}
set row_left(1)  {mirror1_a mirror2_a out_n_a dump_n_a win_on_n win_off_n ramp_n ramp_s win_dump win_drain
                  dump_in_n_a dump_tl_n_a dump_ld_n_a tail_set_a}
set row_right(1) {mirror1_b mirror2_b out_n_b dump_n_b dump_in_n_b dump_tl_n_b dump_ld_n_b bias_n}
set row_left(2)  {fa1 fa2 ra sa fa3 fa4 fa5 na ia l2 l1}
set row_right(2) {enb rb db1 db2 db3 il nb ib}
set row_left(3)  {pair_a mirrorp_a out_p_a dump_p_a win_on_p win_off_p ramp_p cr tail_a win_src
                  dump_ld_p_a dump_in_p_a dump_tl_p_a tail_ref_a tail_off_a}
set row_right(3) {pair_b mirrorp_b tail_b enable_b out_p_b dump_p_b dump_ld_p_b dump_in_p_b dump_tl_p_b bias_p}
set row_left(4)  {cc_ap cc_an rb_ap rb_an dm_ap sw_ap sw_an dm_an ch_ap ch_an}
set row_right(4) {cc_bp cc_bn rb_bp rb_bn dm_bp sw_bp sw_bn dm_bn ch_bp ch_bn}
set row_left(5)  {cd_a cw rvt}
set row_right(5) {cd_b cvcm rvb}

# ==============================================================================
# Tracks: rows of every channel, from the bottom
# ==============================================================================
# Channel k lies above row k and takes the u pins of row k and the d pins of
# row k+1. A track runs between the outermost pins of its net, and nets on one
# row must stand 1 um apart. The twins of samplers and pumps A and B share a
# row, so their wiring is a mirror image. In channel 3 the sampling nodes and,
# nearest the samplers, the hold nodes lie on either side of a vss track, with
# an empty row beside each. The hold stubs then stay short beside the sampling
# stubs, which limits the feedthrough of an open switch. A starred net runs
# across the whole block and meets only its spine. In channel 4 a vss track
# parts ref from refb, whose coupling the reference buffer would see twice.

set tracks(0) {
    {pump_a pump_b   bn_A bn_B   wdump}
    {ramp}
    {vss}
    {load_a1 load_b2   load_a2 load_b1   bnt_A bnt_B   bp_A bp_B   ib_sspd}
    {vw   mirror_a mirror_b   pbias}
    {dump_a dump_b}
    {wsrc}
    {starve   pbias_a}
    {vcp vdll}
}

set tracks(1) {
    {load_a1 load_b2   load_a2 load_b1   pulse_a pulse_b   wdump}
    {vcp vdll   bp_A bp_B}
    {vw   pulse_a_n pulse_b_n}
    {dump_a dump_b}
    {ib_sspd}
    {ref_d}
    {ref_in}
    {vss}
    {win}
}

set tracks(2) {
    {ref_d   dll_en   refb_d}
    {en_b_n   refb_late}
    {ref}
    {refb_d1   refb_d2}
    {ref_en   pulse_a_n pulse_b_n}
    {late}
    {pulse_a pulse_b}
    {refb_d_n   refb}
    {vdda}
    {ramp   load_a1 load_b2   pbias}
    {tail_a tail_b}
    {dump_a dump_b   load_a2 load_b1}
    {pump_a pump_b   bn_B   wsrc}
    {mirror_a mirror_b   tail_b_sw   bp_A bp_B}
    {vw   bpt_A bpt_B}
    {vcp vdll   bn_A}
    {wdump   pbias_a}
    {vss}
}

set tracks(3) {
    {mirror_a mirror_b   pulse_a_n pulse_b_n}
    {pbias}
    {ss_en en_b_n}
    {pbias_a}
    {pulse_a pulse_b   bn_A bn_B}
    {vcp vdll}
    {dump_a dump_b}
    {ref_d}
    {vss*}
    {}
    {xap xbp}
    {}
    {xan xbn}
    {}
    {vss}
    {}
    {hold_ap hold_bp}
    {}
    {hold_an hold_bn}
}

set tracks(4) {
    {ref}
    {vss}
    {refb}
    {dump_a dump_b}
    {vcm}
    {vw}
}

set tracks(5) {
    {vdda   vss}
}

# ==============================================================================
# Spines: Metal4 column of every net in several channels, in um from the centre
# ==============================================================================
# Columns stay clear of every Metal4 stub in the rows and channels they cross.
# None crosses the sampler row or the channel below it, where it would load one
# sampler's nodes and not the other's; columns that end on the pump tracks at
# the foot of channel 3 keep off the two input pairs. Only ref and refb climb
# through the sampler row, under the inner coupling caps as mirror images, so
# each sampling node couples to its own dummy clock alike. The columns do not follow
# a resize, so a pin moved onto one shows up in DRC or LVS.

array set spine {
    pump_a      -10.560     pump_b       13.985
    mirror_a    -11.070     mirror_b     10.560
    load_a1      -4.900     load_b2       6.120
    load_a2      -6.120     load_b1       2.855
    pbias_a     -80.400     en_b_n       11.275
    pulse_a     -18.210     pulse_b      21.220
    pulse_a_n   -15.240     pulse_b_n    15.240
    vcp         -50.340     vdll         24.750
    dump_a      -65.300     dump_b       58.370
    bn_A        -59.740     bn_B         43.295
    bp_A        -53.020     bp_B         34.295
    ib_sspd      41.200     pbias        11.785
    ramp        -28.420     ref_d       -21.950
    ref          -5.510     refb          5.510
    vdda        -62.255     vss         -58.720
    vw          -55.660     wsrc        -24.875
    wdump       -35.465
}

# ==============================================================================
# Helpers
# ==============================================================================

proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layers x y {side ""}} {
    if {$side eq ""} { set side $::via_side }
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set half [expr {$side / 2.0}]
    foreach layer $layers { rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}] }
}

# Metal2 and Metal3 under a via stack, long enough for the minimum area
proc patch {x y {layers {metal2 metal3}}} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    foreach layer $layers { rect $layer [expr {$x - 0.145}] [expr {$y - 0.26}] [expr {$x + 0.145}] [expr {$y + 0.26}] }
}

# GDS of marker layers that Magic does not write for rppd and rhigh
proc gds_record {type {data ""}} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}
proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}
proc write_marker_gds {path cells} {
    set zero [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set out [gds_record 0x0002 [binary format S 600]]
    append out [gds_record 0x0102 $zero] [gds_record 0x0206 [gds_string markers]]
    append out [gds_record 0x0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    dict for {name rects} $cells {
        append out [gds_record 0x0502 $zero] [gds_record 0x0606 [gds_string $name]]
        foreach rect $rects {
            lassign $rect layer datatype x1 y1 x2 y2
            lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000)}}] a b c d
            append out [gds_record 0x0800] [gds_record 0x0D02 [binary format S $layer]]
            append out [gds_record 0x0E02 [binary format S $datatype]]
            append out [gds_record 0x1003 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]]
            append out [gds_record 0x1100]
        }
        append out [gds_record 0x0700]
    }
    append out [gds_record 0x0400]
    set file [open $path wb]
    puts -nonewline $file $out
    close $file
}

# cell name, bounding box and port centres of a generated device
proc generate {library params} {
    set key "$library $params"
    if {[info exists ::generated($key)]} { return $::generated($key) }
    set cell [magic::gencell_makecell sg13g2::$library {*}$params]
    load $cell
    select top cell
    set bbox [lmap v [box values] {expr {double([string map {um ""} $v])}}]
    set ports {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set name [port $i name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set ports $name [list $x1 $y1]
    }
    set ::generated($key) [list $cell $bbox $ports]
    return $::generated($key)
}

# ==============================================================================
# Cells of every device
# ==============================================================================

drc off
gds readonly true
gds read $pdk/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

set markers {}
foreach name $devices {
    lassign $device($name) kind type key row
    switch $kind {
        mos {
            lassign $size($key) width length fingers
            set nf [llength [lindex $device($name) 5]]
            set finger [expr {$width / $fingers}]
            set params [list w $finger l $length nf $nf m 1 guard 1 topc 1 botc 1]
            # shorter Metal2 on the sampling switch strips, for less feedthrough
            if {[string match switch_* $key]} { lappend params viasrc 40 viadrn 40 }
            lassign [generate sg13_lv_$type $params] cell bbox ports
        }
        res {
            lassign $size($key) width length
            set params [list w $width l $length m 1 bar 0 guard 1]
            lassign [generate $type $params] cell bbox ports
            set half [expr {$length / 2.0 + 0.61}]
            set across [expr {$width / 2.0 + 0.18}]
            set rects [list [list 111 0 -$across -$half $across $half]]
            if {$type eq "rhigh"} { lappend rects [list 7 0 -$across -$half $across $half] }
            set marker($name) [string map {. p} mark_${type}_${width}_$length]
            dict set markers $marker($name) $rects
        }
        cap {
            set side $size($key)
            lassign [generate cap_cmim [list w $side l $side wmax 40 lmax 40]] cell bbox ports
            lset bbox 1 [expr {[lindex $bbox 1] - 2.2}]
        }
        std {
            set cell $type
            set bbox [list -0.24 -0.22 [expr {$cell_width($type) + 0.24}] 4.0]
            set ports {}
        }
    }
    set info($name) [list $cell $bbox $ports]
}
write_marker_gds $outdir/sspd_markers.gds $markers
gds read $outdir/sspd_markers.gds

# ==============================================================================
# Placement in x and pins of every device
# ==============================================================================
# A pin is {row net x y direction from}: direction u climbs in Metal2 to the channel
# above the row, d drops in Metal4 to the channel below; from is the layer that
# the device already has at the pin.

# Transistor rows hang from their top edge, so the gate stubs of twins of
# unequal width are equally long.
set top_aligned {1 3}
foreach row $rows {
    set row_height($row) 0.0
    foreach name [concat $row_left($row) $row_right($row)] {
        lassign [lindex $info($name) 1] x1 y1 x2 y2
        set row_height($row) [expr {max($row_height($row), $y2 - $y1)}]
    }
}

set place {}
set pins {}
set shapes {}
foreach row $rows {
    foreach side {left right} sign {-1 1} {
        set x [expr {$row == 2 ? 0.0 : $sign * $device_gap / 2.0}]
        set names [expr {$side eq "left" ? $row_left($row) : $row_right($row)}]
        foreach name $names {
            lassign $info($name) cell bbox ports
            lassign $bbox x1 y1 x2 y2
            set kind [lindex $device($name) 0]
            if {$kind eq "std"} {
                set width $cell_width($cell)
                set origin [expr {$sign < 0 ? $x - $width : $x}]
                set x [expr {$x + $sign * $width}]
                set flip 0
            } else {
                set flip [expr {$sign < 0}]
                set origin [expr {$sign < 0 ? $x - $x2 : $x - $x1}]
                set x [expr {$x + $sign * ($x2 - $x1 + $device_gap)}]
            }
            set origin [expr {round($origin * 100.0) / 100.0}]
            set mirror [expr {$flip ? -1 : 1}]
            set lift [expr {$row in $top_aligned ? $row_height($row) - $y2 : -$y1}]
            dict set place $name [list $row $origin $flip $lift]
            switch $kind {
                mos {
                    lassign $device($name) kind type key row strips gates
                    if {[dict exists $ports D0]} {
                        lassign [dict get $ports D0] xd yd
                        lassign [dict get $ports G0] xg yg
                        set pitch [expr {2.0 * ($xg - $xd)}]
                    } else {
                        lassign [dict get $ports D] xd yd
                        lassign [dict get $ports G] xg yg
                        set pitch [expr {[lindex [dict get $ports S] 0] - $xd}]
                    }
                    lassign $size($key) width length fingers
                    set finger [expr {$width / $fingers}]
                    set k 0
                    foreach net $strips {
                        set xk [expr {$origin + $mirror * ($xd + $k * $pitch)}]
                        lappend pins [list $row $net $xk [expr {$yd + $lift}] d m2]
                        if {$finger < 0.86} {
                            set reach [expr {min(0.5, $pitch - 0.355)}]
                            if {$k == 0 || $k == [llength $gates]} {
                                set reach [expr {$k == 0 ? -0.5 : 0.5}]
                            } elseif {$reach < 0.3} {
                                error "$name: inner strips of [format %.2f $finger] um fingers at L $length have no room for their Metal2"
                            }
                            set band [expr {min(0.165, $yg - $yd - 0.355)}]
                            set reach [expr {$mirror * $reach}]
                            lappend shapes [list metal2 $row [expr {$xk - ($reach > 0 ? 0.1 : -0.1)}] \
                                [expr {$yd + $lift - $band}] [expr {$xk + $reach}] [expr {$yd + $lift + $band}]]
                        }
                        incr k
                    }
                    set k 0
                    set last {}
                    foreach net $gates {
                        set xk [expr {$origin + $mirror * ($xg + $k * $pitch)}]
                        lappend pins [list $row $net $xk [expr {$yg + $lift}] u m2]
                        if {$length < 0.6} {
                            set y [expr {$lift - $yg - 0.225}]
                            lappend shapes [list metal2 $row [expr {$xk - 0.1}] [expr {$y - 0.37}] \
                                [expr {$xk + 0.1}] [expr {$y + 0.37}]]
                        }
                        if {$net eq $last} {
                            foreach y [list [expr {$lift + $yg}] [expr {$lift - $yg}]] {
                                lappend shapes [list metal1 $row [expr {$xk - $mirror * $pitch}] \
                                    [expr {$y - 0.105}] $xk [expr {$y + 0.105}]]
                            }
                        }
                        set last $net
                        incr k
                    }
                    set bulk [expr {$type eq "nmos" ? "vss" : "vdda"}]
                    lassign [dict get $ports B] xb yb
                    lappend pins [list $row $bulk [expr {$origin + $mirror * ($xd - 0.5)}] [expr {$yb + $lift}] d m1]
                }
                res {
                    lassign $device($name) kind type key row top bottom
                    lassign [dict get $ports R1] xr yr
                    lappend pins [list $row $top [expr {$origin + $xr}] [expr {$yr + $lift}] u m2]
                    lassign [dict get $ports R2] xr yr
                    lappend pins [list $row $bottom [expr {$origin + $xr}] [expr {$yr + $lift}] d r2]
                    lassign [dict get $ports B] xb yb
                    lappend pins [list $row vss [expr {$origin + $mirror * ($xr - 0.8)}] [expr {$yb + $lift}] d m1]
                }
                cap {
                    lassign $device($name) kind type key row top bottom
                    set half [expr {$size($key) / 2.0 + 0.6}]
                    set island [expr {-$half - 1.1 + $lift}]
                    if {$top in {tankp tankn}} {
                        lappend tank_caps($top) [list $row $origin $lift]
                    } else {
                        lappend pins [list $row $top $origin $island d m4]
                    }
                    lappend pins [list $row $bottom [expr {$origin - $mirror * ($half - 0.3)}] \
                        [expr {-$half + 0.3 + $lift}] d m4]
                }
                std {
                    foreach {pin net} [lindex $device($name) 4] {
                        lassign $cell_pin($cell,$pin) px py dir
                        lappend pins [list $row $net [expr {$origin + $px}] [expr {$py + $lift}] $dir m1]
                    }
                }
            }
        }
        set row_end($row,$side) $x
    }
}

# rails of the logic row: Metal1 extended past each end
foreach side {left right} sign {-1 1} {
    set end [expr {$row_end(2,$side) + $sign * 1.2}]
    lappend shapes [list metal1 2 $row_end(2,$side) 0.0 $end 0.44] [list metal1 2 $row_end(2,$side) 3.78 $end 4.22]
    lappend pins [list 2 vss [expr {$end - $sign * 0.4}] 0.22 d m1]
    lappend pins [list 2 vdda [expr {$end - $sign * 0.4}] 4.0 u m1]
}

# ==============================================================================
# Channels and rows in y
# ==============================================================================

foreach pin $pins {
    lassign $pin row net x y dir
    set channel [expr {$dir eq "u" ? $row : $row - 1}]
    lappend span($channel,$net) $x
    dict lappend net_channels $net $channel
}
dict for {net channels} $net_channels {
    set channels [lsort -unique -integer $channels]
    dict set net_channels $net $channels
    if {[llength $channels] > 1 && ![info exists spine($net)]} {
        error "$net reaches channels $channels and has no spine"
    }
}

set y 0.0
foreach channel $channel_list {
    set channel_base($channel) $y
    set y [expr {$y + 2 * $channel_edge + [llength $tracks($channel)] * $track_pitch}]
    set row [expr {$channel + 1}]
    if {$row in $rows} {
        set row_base($row) $y
        set y [expr {$y + $row_height($row)}]
    }
}

proc row_y {channel index} {
    return [expr {$::channel_base($channel) + $::channel_edge + ($index + 0.5) * $::track_pitch}]
}

proc track_y {channel net} {
    set index 0
    foreach row $::tracks($channel) {
        if {$net in $row} { return [row_y $channel $index] }
        incr index
    }
    error "no track for $net in channel $channel"
}

# ==============================================================================
# Drawing
# ==============================================================================

load sspd
select top cell

foreach name $devices {
    lassign [dict get $place $name] row origin flip lift
    set cell [lindex $info($name) 0]
    set y [expr {$row_base($row) + $lift}]
    set orient [expr {$flip ? "h" : ""}]
    getcell $cell {*}$orient child 0 0 parent [um $origin] [um $y]
    if {[info exists marker($name)]} {
        getcell $marker($name) child 0 0 parent [um $origin] [um $y]
    }
    # top plate down in TopMetal1 to a Metal5 island under the cap's edge
    if {[lindex $device($name) 0] eq "cap" && [lindex $device($name) 4] ni {tankp tankn}} {
        set half [expr {$size([lindex $device($name) 2]) / 2.0 + 0.6}]
        set island [expr {$y - $half - 1.1}]
        rect metal6 [expr {$origin - 0.82}] [expr {$island - 0.82}] [expr {$origin + 0.82}] $y
        rect metal5 [expr {$origin - 0.5}] [expr {$island - 0.5}] [expr {$origin + 0.5}] [expr {$island + 0.5}]
        via via5 $origin $island 0.62
    }
}

# Metal1 of rails and of gate contacts joined on one net, since the pads of
# 0.13 um fingers stand closer than the Metal1 space. Metal2 of short strips and
# of the lower gate contacts, made up to the minimum area.
foreach shape $shapes {
    lassign $shape layer row x1 y1 x2 y2
    set base $row_base($row)
    rect $layer $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]
}

# stubs from every pin to its track
foreach pin $pins {
    lassign $pin row net x y dir from
    set y [expr {$row_base($row) + $y}]
    set half [expr {$stub_width / 2.0}]
    if {$dir eq "u"} {
        set yt [track_y $row $net]
        if {$from eq "m1"} { via via1 $x $y }
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $yt
        via via2 $x $yt
    } else {
        set yt [track_y [expr {$row - 1}] $net]
        switch $from {
            m1 { via {via1 via2 via3} $x $y; patch $x $y }
            m2 { via {via2 via3} $x $y; patch $x $y metal3 }
            r2 { via {via2 via3} $x $y; patch $x $y }
            m4 { via via4 $x $y }
        }
        rect metal4 [expr {$x - $half}] $yt [expr {$x + $half}] $y
        via via3 $x $yt
    }
}

# tracks, and the Metal4 spine of every net in several channels. Nets that share
# a row must keep 1 um apart, which the tables may lose after a resize.
set xs [lmap pin $pins {lindex $pin 2}]
set x_min [tcl::mathfunc::min {*}$xs]
set x_max [tcl::mathfunc::max {*}$xs]
set half [expr {$track_width / 2.0}]
dict for {net channels} $net_channels {
    set column [expr {[info exists spine($net)] ? $spine($net) : ""}]
    set ys {}
    foreach channel $channels {
        set xs [concat $span($channel,$net) $column]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set yt [track_y $channel $net]
        lappend ys $yt
        foreach other [expr {[info exists taken($yt)] ? $taken($yt) : {}}] {
            lassign $other name o1 o2
            if {$x1 < $o2 + 1.0 && $o1 < $x2 + 1.0} { error "tracks of $net and $name overlap in channel $channel" }
        }
        lappend taken($yt) [list $net $x1 $x2]
        set x2 [expr {max($x2, $x1 + 0.6)}]
        rect metal3 [expr {$x1 - $half}] [expr {$yt - $half}] [expr {$x2 + $half}] [expr {$yt + $half}]
        if {$column ne ""} { via via3 $column $yt }
        if {![info exists track_at($net)]} { set track_at($net) [list metal3 $x1 $yt] }
    }
    if {$column eq ""} continue
    foreach channel $channel_list {
        foreach index [lsearch -all -exact $tracks($channel) "$net*"] {
            set yt [row_y $channel $index]
            lappend ys $yt
            rect metal3 [expr {min($x_min, $column) - $half}] [expr {$yt - $half}] \
                [expr {max($x_max, $column) + $half}] [expr {$yt + $half}]
            via via3 $column $yt
        }
    }
    rect metal4 [expr {$column - $half}] [tcl::mathfunc::min {*}$ys] \
        [expr {$column + $half}] [tcl::mathfunc::max {*}$ys]
}

# tank nets over the coupling caps: tankp in TopMetal1 between the inner pair,
# tankn in TopMetal2 above it between the outer pair, both mirror images
foreach net {tankp tankn} layer {metal6 metal7} width {1.64 2.0} {
    set ends {}
    foreach cap $tank_caps($net) {
        lassign $cap row origin lift
        set yc [expr {$row_base($row) + $lift}]
        lappend ends $origin
        if {$net eq "tankn"} { via via6 $origin $yc 1.9 }
    }
    set x1 [tcl::mathfunc::min {*}$ends]
    set x2 [tcl::mathfunc::max {*}$ends]
    rect $layer [expr {$x1 - 1.0}] [expr {$yc - $width / 2.0}] [expr {$x2 + 1.0}] [expr {$yc + $width / 2.0}]
    set track_at($net) [list $layer -0.1 $yc]
}

# ports, in the order of the schematic
set index 1
foreach net {tankp tankn ref refb ref_in ss_en dll_en vcp vdll ib_sspd vdda vss} {
    lassign $track_at($net) layer x yt
    box [um $x] [um [expr {$yt - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$yt + 0.1}]]
    label $net c $layer
    port make $index
    port use [expr {$net eq "vdda" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    incr index
}

select top cell
puts "sspd: [box values]"
gds write $outdir/sspd.gds
quit -noprompt
