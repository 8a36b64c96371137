* neg_gm: test-mode negative conductance across n1

.subckt neg_gm n1p n1n en vbn vbp vdd vss

* enable inverter
XIn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XIp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* tail gate: vbp when en = 1, vdd when en = 0 (no DC current, only gate charge)
XTGn tg en vbp vss sg13_lv_nmos w=0.5u l=0.13u
XTGp tg enb vbp vdd sg13_lv_pmos w=0.5u l=0.13u
XTGu tg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* sink gate: vbn when en = 1, vss when en = 0
XSGn sg en vbn vss sg13_lv_nmos w=0.5u l=0.13u
XSGp sg enb vbn vdd sg13_lv_pmos w=0.5u l=0.13u
XSGd sg enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* tails: fingers 2/1 as the vbp diode, so each finger carries its 1 uA (11 + 9 + 9 uA)
XMTX tx tg vdd vdd sg13_lv_pmos w=22u l=1u ng=11
XMTA ta tg vdd vdd sg13_lv_pmos w=18u l=1u ng=9
XMTB tb tg vdd vdd sg13_lv_pmos w=18u l=1u ng=9

* cross-coupled pair: 5.5 uA a side at W/L = 147, weak inversion for the most gm per current;
* L = 0.2 um keeps the gate load on n1 small
XMX1 n1p n1n tx vdd sg13_lv_pmos w=29.3u l=0.2u ng=3
XMX2 n1n n1p tx vdd sg13_lv_pmos w=29.3u l=0.2u ng=3

* diode doublets, widths 9:1 on a shared source: each conducts little near zero and most near
* +-n Vt ln 9, which sets the amplitude; weak inversion as the cross pair, so both follow Vt alike
XDA1 n1p n1p ta ta sg13_lv_pmos w=43.2u l=0.2u ng=5
XDA2 n1n n1n ta ta sg13_lv_pmos w=4.8u l=0.2u
XDB1 n1p n1p tb tb sg13_lv_pmos w=4.8u l=0.2u
XDB2 n1n n1n tb tb sg13_lv_pmos w=43.2u l=0.2u ng=5

* sinks: fingers 1/1 as the vbn diode, 14.5 uA a side to return the tails' 29 uA; wider fingers
* carry more per um than the 1 um reference, and n1's common-mode loop would absorb the excess
XMSp n1p sg vss vss sg13_lv_nmos w=14.5u l=1u ng=14
XMSn n1n sg vss vss sg13_lv_nmos w=14.5u l=1u ng=14

* estimated wire loads
XCW1 tx vss cparasitic c=2f
XCW4 ta vss cparasitic c=2f
XCW5 tb vss cparasitic c=2f
XCW2 tg vss cparasitic c=1f
XCW3 sg vss cparasitic c=1f
.ends neg_gm
