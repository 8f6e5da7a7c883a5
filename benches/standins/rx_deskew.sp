* ==============================================================================
* rx_deskew.sp               Behavioural stand-in of the deskew line
* ==============================================================================

.subckt rx_deskew ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+ dcd0 dcd1 dcd2 dcd3 ck ckb vdd vss

* coarse taps, about 9 ps each
Bin  tap0 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(ck_in) - {vdd} / 2)))
Rt0  tap0 mid0 1k
Ct0  mid0 vss 6f
Bt0  tap1 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid0) - {vdd} / 2)))
Rt1  tap1 mid1 1k
Ct1  mid1 vss 6f
Bt1  tap2 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid1) - {vdd} / 2)))
Rt2  tap2 mid2 1k
Ct2  mid2 vss 6f
Bt2  tap3 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid2) - {vdd} / 2)))
Rt3  tap3 mid3 1k
Ct3  mid3 vss 6f
Bt3  tap4 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid3) - {vdd} / 2)))
Rt4  tap4 mid4 1k
Ct4  mid4 vss 6f
Bt4  tap5 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid4) - {vdd} / 2)))
Rt5  tap5 mid5 1k
Ct5  mid5 vss 6f
Bt5  tap6 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid5) - {vdd} / 2)))
Rt6  tap6 mid6 1k
Ct6  mid6 vss 6f
Bt6  tap7 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid6) - {vdd} / 2)))
Rt7  tap7 mid7 1k
Ct7  mid7 vss 6f
Bt7  tap8 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid7) - {vdd} / 2)))
Rt8  tap8 mid8 1k
Ct8  mid8 vss 6f
Bt8  tap9 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid8) - {vdd} / 2)))
Rt9  tap9 mid9 1k
Ct9  mid9 vss 6f
Bt9  tap10 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid9) - {vdd} / 2)))
Rt10  tap10 mid10 1k
Ct10  mid10 vss 6f
Bt10  tap11 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid10) - {vdd} / 2)))
Rt11  tap11 mid11 1k
Ct11  mid11 vss 6f
Bt11  tap12 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid11) - {vdd} / 2)))
Rt12  tap12 mid12 1k
Ct12  mid12 vss 6f
Bt12  tap13 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid12) - {vdd} / 2)))
Rt13  tap13 mid13 1k
Ct13  mid13 vss 6f
Bt13  tap14 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid13) - {vdd} / 2)))
Rt14  tap14 mid14 1k
Ct14  mid14 vss 6f
Bt14  tap15 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid14) - {vdd} / 2)))
Rt15  tap15 mid15 1k
Ct15  mid15 vss 6f
Bt15  tap16 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid15) - {vdd} / 2)))
Rt16  tap16 mid16 1k
Ct16  mid16 vss 6f
Bt16  tap17 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid16) - {vdd} / 2)))
Rt17  tap17 mid17 1k
Ct17  mid17 vss 6f
Bt17  tap18 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid17) - {vdd} / 2)))
Rt18  tap18 mid18 1k
Ct18  mid18 vss 6f
Bt18  tap19 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid18) - {vdd} / 2)))
Rt19  tap19 mid19 1k
Ct19  mid19 vss 6f
Bt19  tap20 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid19) - {vdd} / 2)))
Rt20  tap20 mid20 1k
Ct20  mid20 vss 6f
Bt20  tap21 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid20) - {vdd} / 2)))
Rt21  tap21 mid21 1k
Ct21  mid21 vss 6f
Bt21  tap22 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid21) - {vdd} / 2)))
Rt22  tap22 mid22 1k
Ct22  mid22 vss 6f
Bt22  tap23 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid22) - {vdd} / 2)))
Rt23  tap23 mid23 1k
Ct23  mid23 vss 6f
Bt23  tap24 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid23) - {vdd} / 2)))
Rt24  tap24 mid24 1k
Ct24  mid24 vss 6f
Bt24  tap25 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid24) - {vdd} / 2)))
Rt25  tap25 mid25 1k
Ct25  mid25 vss 6f
Bt25  tap26 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid25) - {vdd} / 2)))
Rt26  tap26 mid26 1k
Ct26  mid26 vss 6f
Bt26  tap27 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid26) - {vdd} / 2)))
Rt27  tap27 mid27 1k
Ct27  mid27 vss 6f
Bt27  tap28 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid27) - {vdd} / 2)))
Rt28  tap28 mid28 1k
Ct28  mid28 vss 6f
Bt28  tap29 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid28) - {vdd} / 2)))
Rt29  tap29 mid29 1k
Ct29  mid29 vss 6f
Bt29  tap30 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid29) - {vdd} / 2)))
Rt30  tap30 mid30 1k
Ct30  mid30 vss 6f
Bt30  tap31 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid30) - {vdd} / 2)))
Rt31  tap31 mid31 1k
Ct31  mid31 vss 6f
Bt31  tap32 vss v = {vdd} * 0.5 * (1 + tanh(20 * (v(mid31) - {vdd} / 2)))

* tap select
Bsel  sel vss v = (v(code3) > {vdd} / 2 ? 1 : 0) + (v(code4) > {vdd} / 2 ? 2 : 0) + (v(code5) > {vdd} / 2 ? 4 : 0) + (v(code6) > {vdd} / 2 ? 8 : 0) + (v(code7) > {vdd} / 2 ? 16 : 0)
Bmux  raw vss v = (abs(v(sel) - 0) < 0.5 ? v(tap0) : 0) + (abs(v(sel) - 1) < 0.5 ? v(tap1) : 0) + (abs(v(sel) - 2) < 0.5 ? v(tap2) : 0) + (abs(v(sel) - 3) < 0.5 ? v(tap3) : 0) + (abs(v(sel) - 4) < 0.5 ? v(tap4) : 0) + (abs(v(sel) - 5) < 0.5 ? v(tap5) : 0) + (abs(v(sel) - 6) < 0.5 ? v(tap6) : 0) + (abs(v(sel) - 7) < 0.5 ? v(tap7) : 0) + (abs(v(sel) - 8) < 0.5 ? v(tap8) : 0) + (abs(v(sel) - 9) < 0.5 ? v(tap9) : 0) + (abs(v(sel) - 10) < 0.5 ? v(tap10) : 0) + (abs(v(sel) - 11) < 0.5 ? v(tap11) : 0) + (abs(v(sel) - 12) < 0.5 ? v(tap12) : 0) + (abs(v(sel) - 13) < 0.5 ? v(tap13) : 0) + (abs(v(sel) - 14) < 0.5 ? v(tap14) : 0) + (abs(v(sel) - 15) < 0.5 ? v(tap15) : 0) + (abs(v(sel) - 16) < 0.5 ? v(tap16) : 0) + (abs(v(sel) - 17) < 0.5 ? v(tap17) : 0) + (abs(v(sel) - 18) < 0.5 ? v(tap18) : 0) + (abs(v(sel) - 19) < 0.5 ? v(tap19) : 0) + (abs(v(sel) - 20) < 0.5 ? v(tap20) : 0) + (abs(v(sel) - 21) < 0.5 ? v(tap21) : 0) + (abs(v(sel) - 22) < 0.5 ? v(tap22) : 0) + (abs(v(sel) - 23) < 0.5 ? v(tap23) : 0) + (abs(v(sel) - 24) < 0.5 ? v(tap24) : 0) + (abs(v(sel) - 25) < 0.5 ? v(tap25) : 0) + (abs(v(sel) - 26) < 0.5 ? v(tap26) : 0) + (abs(v(sel) - 27) < 0.5 ? v(tap27) : 0) + (abs(v(sel) - 28) < 0.5 ? v(tap28) : 0) + (abs(v(sel) - 29) < 0.5 ? v(tap29) : 0) + (abs(v(sel) - 30) < 0.5 ? v(tap30) : 0) + (abs(v(sel) - 31) < 0.5 ? v(tap31) : 0)
Rraw  raw ck 1k
Craw  ck  vss 5f
Binv  ckb vss v = {vdd} - v(ck)

.ends rx_deskew
