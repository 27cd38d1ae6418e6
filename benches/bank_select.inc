* ---------------------------------------------------------------
* bank_select.inc  bank pins held by the bench, then the sequencer's
* ---------------------------------------------------------------
* d_cosim has no defined outputs at the operating point, and eight
* channels whose control buffers sit at half supply give the solver no
* operating point at all. The bench therefore holds the pins at the levels
* hold_pd, hold_reset and hold_boost (0 or 1) until hand_over, and the
* sequencer's outputs take the pins over 1 ns later. The sequencer's code
* register clears to 0 in reset and loads ib_code a few clock edges after
* rst_n, so the bench holds the code pins at 7 until code_hold.
vsel select 0 pwl(0 0 {hand_over} 0 {hand_over + 1n} 1)
bdeselect deselect 0 v={1 - v(select)}
vsel_code select_code 0 pwl(0 0 {code_hold} 0 {code_hold + 1n} 1)
bdeselect_code deselect_code 0 v={1 - v(select_code)}
.model selector sw vt=0.5 vh=0.1 ron=50 roff=1e12

vhold_pd    hold_pd    0 {hold_pd * vdd}
vhold_reset hold_reset 0 {hold_reset * vdd}
vhold_boost hold_boost 0 {hold_boost * vdd}
vhold_high  hold_high  0 {vdd}

spd_seq pd_a    pd    select 0 selector
srs_seq reset_a reset select 0 selector
sbs_seq boost_a boost select 0 selector
sc0_seq ibc0_a  ibc0  select_code 0 selector
sc1_seq ibc1_a  ibc1  select_code 0 selector
sc2_seq ibc2_a  ibc2  select_code 0 selector
sc3_seq ibc3_a  ibc3  select_code 0 selector

spd_hold hold_pd    pd    deselect 0 selector
srs_hold hold_reset reset deselect 0 selector
sbs_hold hold_boost boost deselect 0 selector
sc0_hold hold_high  ibc0  deselect_code 0 selector
sc1_hold hold_high  ibc1  deselect_code 0 selector
sc2_hold hold_high  ibc2  deselect_code 0 selector
sc3_hold vss_hold   ibc3  deselect_code 0 selector
vhold_low vss_hold 0 0
