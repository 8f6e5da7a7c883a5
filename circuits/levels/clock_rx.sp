* ==============================================================================
* clock_rx.sp                Receiver of the forwarded clock and its spine
* ==============================================================================

.subckt clock_rx padp padn cal_en iref ck_b0 vdd vss

* pins
Xpin      padp  padn  inp inn ct vdd vss  rx_pin

* amplifier and clock receiver
Xamp      inp   inn   ct cal_en iref ckp ckn vdd vss  rx_amp
Xclk      ckp ckn ck vdd vss  clk_rx

* spine, bit 0 at the far end
Xspine    ck ck_b0 ck_b1 ck_b2 ck_b3 ck_b4 ck_b5 ck_b6 ck_b7 ck_b8 ck_b9 ck_b10
+         ck_b11 ck_b12 ck_b13 ck_b14 ck_b15 vdd vss  clk_spine

* the other fifteen deskew inputs
Xload1    ck_b1   vdd vss  deskew_load
Xload2    ck_b2   vdd vss  deskew_load
Xload3    ck_b3   vdd vss  deskew_load
Xload4    ck_b4   vdd vss  deskew_load
Xload5    ck_b5   vdd vss  deskew_load
Xload6    ck_b6   vdd vss  deskew_load
Xload7    ck_b7   vdd vss  deskew_load
Xload8    ck_b8   vdd vss  deskew_load
Xload9    ck_b9   vdd vss  deskew_load
Xload10   ck_b10  vdd vss  deskew_load
Xload11   ck_b11  vdd vss  deskew_load
Xload12   ck_b12  vdd vss  deskew_load
Xload13   ck_b13  vdd vss  deskew_load
Xload14   ck_b14  vdd vss  deskew_load
Xload15   ck_b15  vdd vss  deskew_load

.ends clock_rx
