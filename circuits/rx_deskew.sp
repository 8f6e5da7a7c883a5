* ==============================================================================
* rx_deskew.sp               Deskew line of one bit's clock branch
* ==============================================================================

.subckt rx_deskew ck_in en code0 code1 code2 code3 code4 code5 code6 code7
+ dcd0 dcd1 dcd2 dcd3 ck ckb vdd vss

* ------------------------------------------------------------------------------
* Input stage and clock gate
* ------------------------------------------------------------------------------

* input stage
Np1      xb         ck_in      vdd        vdd  pmos_lvt  l=20n  nfin=2              $ deskew_load copies this stage
Nn1      xb         ck_in      vss        vss  nmos_lvt  l=20n  nfin=2
Np2      xbb        xb         vdd        vdd  pmos_lvt  l=20n  nfin=1
Nn2      xbb        xb         vss        vss  nmos_lvt  l=20n  nfin=1
Np3      xbd        xbb        vdd        vdd  pmos_lvt  l=20n  nfin=1              $ gate opens two stages after the latch closes
Nn3      xbd        xbb        vss        vss  nmos_lvt  l=20n  nfin=1

* enable latch, open while ck_in is low
Nn4      latch      xb         en         vss  nmos_lvt  l=20n  nfin=1
Np4      latch      xbb        en         vdd  pmos_lvt  l=20n  nfin=1
Np5      enb        latch      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nn5      enb        latch      vss        vss  nmos_lvt  l=20n  nfin=1
Np6      hold_p     enb        vdd        vdd  pmos_lvt  l=20n  nfin=1
Np7      latch      xb         hold_p     vdd  pmos_lvt  l=20n  nfin=1
Nn7      latch      xbb        hold_n     vss  nmos_lvt  l=20n  nfin=1
Nn6      hold_n     enb        vss        vss  nmos_lvt  l=20n  nfin=1

* clock gate
Np8      gate_p     xbd        vdd        vdd  pmos_lvt  l=20n  nfin=2              $ series pair, rise matched to fall
Np9      gate       enb        gate_p     vdd  pmos_lvt  l=20n  nfin=2
Nn8      gate       xbd        vss        vss  nmos_lvt  l=20n  nfin=1
Nn9      gate       enb        vss        vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
* Coarse sections of 2, 4, 8 and 16 units
* ------------------------------------------------------------------------------
* Each section has a delay branch and a bypass branch, each opened by its own
* NAND, and a merge NAND. The branch not chosen is held high from its head and
* never toggles. With the line low every node rests at the same level for
* either choice, so a code change with en low moves no node on the clock path.

* section of 2 units
Nps2     sel2_b     code4      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nns2     sel2_b     code4      vss        vss  nmos_lvt  l=20n  nfin=1
Npa2a    tap2       gate       vdd        vdd  pmos_lvt  l=20n  nfin=1
Npa2b    tap2       code4      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nna2a    tap2       gate       tap2_s     vss  nmos_lvt  l=20n  nfin=2
Nna2b    tap2_s     code4      vss        vss  nmos_lvt  l=20n  nfin=2
Npb2a    bypass2    gate       vdd        vdd  pmos_lvt  l=20n  nfin=1
Npb2b    bypass2    sel2_b     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnb2a    bypass2    gate       bypass2_s  vss  nmos_lvt  l=20n  nfin=2
Nnb2b    bypass2_s  sel2_b     vss        vss  nmos_lvt  l=20n  nfin=2
Npu2_1   d2_1       tap2       vdd        vdd  pmos_lvt  l=20n  nfin=1              $ one unit: 13 ps at tt, 8.5 ps at fast_cold
Nnu2_1   d2_1       tap2       vss        vss  nmos_lvt  l=20n  nfin=1
Cu2_1    d2_1       vss        {0.53f*cspread}
Npu2_2   back2      d2_1       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu2_2   back2      d2_1       vss        vss  nmos_lvt  l=20n  nfin=1
Cu2_2    back2      vss        {0.53f*cspread}
Npm2a    line2      back2      vdd        vdd  pmos_lvt  l=20n  nfin=1              $ folded, each input on top of one half stack
Npm2b    line2      bypass2    vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnm2a    line2      back2      line2_a    vss  nmos_lvt  l=20n  nfin=1
Nnm2b    line2_a    bypass2    vss        vss  nmos_lvt  l=20n  nfin=1
Nnm2c    line2      bypass2    line2_b    vss  nmos_lvt  l=20n  nfin=1
Nnm2d    line2_b    back2      vss        vss  nmos_lvt  l=20n  nfin=1

* section of 4 units
Nps4     sel4_b     code5      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nns4     sel4_b     code5      vss        vss  nmos_lvt  l=20n  nfin=1
Npa4a    tap4       line2      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npa4b    tap4       code5      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nna4a    tap4       line2      tap4_s     vss  nmos_lvt  l=20n  nfin=2
Nna4b    tap4_s     code5      vss        vss  nmos_lvt  l=20n  nfin=2
Npb4a    bypass4    line2      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npb4b    bypass4    sel4_b     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnb4a    bypass4    line2      bypass4_s  vss  nmos_lvt  l=20n  nfin=2
Nnb4b    bypass4_s  sel4_b     vss        vss  nmos_lvt  l=20n  nfin=2
Npu4_1   d4_1       tap4       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu4_1   d4_1       tap4       vss        vss  nmos_lvt  l=20n  nfin=1
Cu4_1    d4_1       vss        {0.53f*cspread}
Npu4_2   d4_2       d4_1       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu4_2   d4_2       d4_1       vss        vss  nmos_lvt  l=20n  nfin=1
Cu4_2    d4_2       vss        {0.53f*cspread}
Npu4_3   d4_3       d4_2       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu4_3   d4_3       d4_2       vss        vss  nmos_lvt  l=20n  nfin=1
Cu4_3    d4_3       vss        {0.53f*cspread}
Npu4_4   back4      d4_3       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu4_4   back4      d4_3       vss        vss  nmos_lvt  l=20n  nfin=1
Cu4_4    back4      vss        {0.53f*cspread}
Npm4a    line4      back4      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npm4b    line4      bypass4    vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnm4a    line4      back4      line4_a    vss  nmos_lvt  l=20n  nfin=1
Nnm4b    line4_a    bypass4    vss        vss  nmos_lvt  l=20n  nfin=1
Nnm4c    line4      bypass4    line4_b    vss  nmos_lvt  l=20n  nfin=1
Nnm4d    line4_b    back4      vss        vss  nmos_lvt  l=20n  nfin=1

* section of 8 units
Nps8     sel8_b     code6      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nns8     sel8_b     code6      vss        vss  nmos_lvt  l=20n  nfin=1
Npa8a    tap8       line4      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npa8b    tap8       code6      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nna8a    tap8       line4      tap8_s     vss  nmos_lvt  l=20n  nfin=2
Nna8b    tap8_s     code6      vss        vss  nmos_lvt  l=20n  nfin=2
Npb8a    bypass8    line4      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npb8b    bypass8    sel8_b     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnb8a    bypass8    line4      bypass8_s  vss  nmos_lvt  l=20n  nfin=2
Nnb8b    bypass8_s  sel8_b     vss        vss  nmos_lvt  l=20n  nfin=2
Npu8_1   d8_1       tap8       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_1   d8_1       tap8       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_1    d8_1       vss        {0.53f*cspread}
Npu8_2   d8_2       d8_1       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_2   d8_2       d8_1       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_2    d8_2       vss        {0.53f*cspread}
Npu8_3   d8_3       d8_2       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_3   d8_3       d8_2       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_3    d8_3       vss        {0.53f*cspread}
Npu8_4   d8_4       d8_3       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_4   d8_4       d8_3       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_4    d8_4       vss        {0.53f*cspread}
Npu8_5   d8_5       d8_4       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_5   d8_5       d8_4       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_5    d8_5       vss        {0.53f*cspread}
Npu8_6   d8_6       d8_5       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_6   d8_6       d8_5       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_6    d8_6       vss        {0.53f*cspread}
Npu8_7   d8_7       d8_6       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_7   d8_7       d8_6       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_7    d8_7       vss        {0.53f*cspread}
Npu8_8   back8      d8_7       vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu8_8   back8      d8_7       vss        vss  nmos_lvt  l=20n  nfin=1
Cu8_8    back8      vss        {0.52f*cspread}                                      $ trims the carries into codes 64 and 192
Npm8a    line8      back8      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npm8b    line8      bypass8    vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnm8a    line8      back8      line8_a    vss  nmos_lvt  l=20n  nfin=1
Nnm8b    line8_a    bypass8    vss        vss  nmos_lvt  l=20n  nfin=1
Nnm8c    line8      bypass8    line8_b    vss  nmos_lvt  l=20n  nfin=1
Nnm8d    line8_b    back8      vss        vss  nmos_lvt  l=20n  nfin=1

* section of 16 units
Nps16    sel16_b    code7      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nns16    sel16_b    code7      vss        vss  nmos_lvt  l=20n  nfin=1
Npa16a   tap16      line8      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npa16b   tap16      code7      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nna16a   tap16      line8      tap16_s    vss  nmos_lvt  l=20n  nfin=2
Nna16b   tap16_s    code7      vss        vss  nmos_lvt  l=20n  nfin=2
Npb16a   bypass16   line8      vdd        vdd  pmos_lvt  l=20n  nfin=1
Npb16b   bypass16   sel16_b    vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnb16a   bypass16   line8      bypass16_s vss  nmos_lvt  l=20n  nfin=2
Nnb16b   bypass16_s sel16_b    vss        vss  nmos_lvt  l=20n  nfin=2
Npu16_1  d16_1      tap16      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_1  d16_1      tap16      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_1   d16_1      vss        {0.53f*cspread}
Npu16_2  d16_2      d16_1      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_2  d16_2      d16_1      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_2   d16_2      vss        {0.53f*cspread}
Npu16_3  d16_3      d16_2      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_3  d16_3      d16_2      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_3   d16_3      vss        {0.53f*cspread}
Npu16_4  d16_4      d16_3      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_4  d16_4      d16_3      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_4   d16_4      vss        {0.53f*cspread}
Npu16_5  d16_5      d16_4      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_5  d16_5      d16_4      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_5   d16_5      vss        {0.53f*cspread}
Npu16_6  d16_6      d16_5      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_6  d16_6      d16_5      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_6   d16_6      vss        {0.53f*cspread}
Npu16_7  d16_7      d16_6      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_7  d16_7      d16_6      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_7   d16_7      vss        {0.53f*cspread}
Npu16_8  d16_8      d16_7      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_8  d16_8      d16_7      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_8   d16_8      vss        {0.53f*cspread}
Npu16_9  d16_9      d16_8      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_9  d16_9      d16_8      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_9   d16_9      vss        {0.53f*cspread}
Npu16_10 d16_10     d16_9      vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_10 d16_10     d16_9      vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_10  d16_10     vss        {0.53f*cspread}
Npu16_11 d16_11     d16_10     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_11 d16_11     d16_10     vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_11  d16_11     vss        {0.53f*cspread}
Npu16_12 d16_12     d16_11     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_12 d16_12     d16_11     vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_12  d16_12     vss        {0.53f*cspread}
Npu16_13 d16_13     d16_12     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_13 d16_13     d16_12     vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_13  d16_13     vss        {0.53f*cspread}
Npu16_14 d16_14     d16_13     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_14 d16_14     d16_13     vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_14  d16_14     vss        {0.53f*cspread}
Npu16_15 d16_15     d16_14     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_15 d16_15     d16_14     vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_15  d16_15     vss        {0.53f*cspread}
Npu16_16 back16     d16_15     vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnu16_16 back16     d16_15     vss        vss  nmos_lvt  l=20n  nfin=1
Cu16_16  back16     vss        {0.50f*cspread}                                      $ trims the carry into code 128
Npm16a   line16     back16     vdd        vdd  pmos_lvt  l=20n  nfin=1
Npm16b   line16     bypass16   vdd        vdd  pmos_lvt  l=20n  nfin=1
Nnm16a   line16     back16     line16_a   vss  nmos_lvt  l=20n  nfin=1
Nnm16b   line16_a   bypass16   vss        vss  nmos_lvt  l=20n  nfin=1
Nnm16c   line16     bypass16   line16_b   vss  nmos_lvt  l=20n  nfin=1
Nnm16d   line16_b   back16     vss        vss  nmos_lvt  l=20n  nfin=1

* ------------------------------------------------------------------------------
* Switched capacitor steps
* ------------------------------------------------------------------------------
* code3 adds one unit and code[2:0] add 1, 2 and 4 fine steps of about 1/7.5
* unit, each split over two nodes of opposite edges. A step is an ideal
* capacitor and a MOS capacitor switched at their common bottom plate, so it
* holds a unit's share of gate capacitance and tracks the unit over corners.
* The capacitors are not in strict ratio, because the bottom plate's own wire
* load does not scale with the step.

* A switched-off bottom plate has no DC path but the switch's leakage, so an
* operating point solved from a poor guess falls back on gmin stepping.

* drivers
Npfa     fine_a     line16     vdd        vdd  pmos_lvt  l=20n  nfin=4              $ strong, so one MOS capacitor fin is a fine step's gate share
Nnfa     fine_a     line16     vss        vss  nmos_lvt  l=20n  nfin=4
Npfb     fine_b     fine_a     vdd        vdd  pmos_lvt  l=20n  nfin=4
Nnfb     fine_b     fine_a     vss        vss  nmos_lvt  l=20n  nfin=4

* steps on fine_a
Nfa0     fa0        code0      vss        vss  nmos_lvt  l=20n  nfin=1
Nva0     fa0        fine_a     fa0        vss  nmos_lvt  l=20n  nfin=1              $ gate share of the step, as in a unit's load
Cfa0     fine_a     fa0        {0.325f*cspread}
Nfa1     fa1        code1      vss        vss  nmos_lvt  l=20n  nfin=2
Nva1     fa1        fine_a     fa1        vss  nmos_lvt  l=20n  nfin=2
Cfa1     fine_a     fa1        {0.544f*cspread}
Nfa2     fa2        code2      vss        vss  nmos_lvt  l=20n  nfin=4
Nva2     fa2        fine_a     fa2        vss  nmos_lvt  l=20n  nfin=4
Cfa2     fine_a     fa2        {0.961f*cspread}
Nfa3     fa3        code3      vss        vss  nmos_lvt  l=20n  nfin=8
Nva3     fa3        fine_a     fa3        vss  nmos_lvt  l=20n  nfin=8
Cfa3     fine_a     fa3        {1.58f*cspread}                                      $ code3, one unit

* steps on fine_b
Nfb0     fb0        code0      vss        vss  nmos_lvt  l=20n  nfin=1
Nvb0     fb0        fine_b     fb0        vss  nmos_lvt  l=20n  nfin=1
Cfb0     fine_b     fb0        {0.325f*cspread}
Nfb1     fb1        code1      vss        vss  nmos_lvt  l=20n  nfin=2
Nvb1     fb1        fine_b     fb1        vss  nmos_lvt  l=20n  nfin=2
Cfb1     fine_b     fb1        {0.544f*cspread}
Nfb2     fb2        code2      vss        vss  nmos_lvt  l=20n  nfin=4
Nvb2     fb2        fine_b     fb2        vss  nmos_lvt  l=20n  nfin=4
Cfb2     fine_b     fb2        {0.961f*cspread}
Nfb3     fb3        code3      vss        vss  nmos_lvt  l=20n  nfin=8
Nvb3     fb3        fine_b     fb3        vss  nmos_lvt  l=20n  nfin=8
Cfb3     fine_b     fb3        {1.58f*cspread}

* ------------------------------------------------------------------------------
* Clock outputs
* ------------------------------------------------------------------------------

* ck branch
Npc1     ck_a       fine_b     vdd        vdd  pmos_lvt  l=20n  nfin=2
Nnc1     ck_a       fine_b     vss        vss  nmos_lvt  l=20n  nfin=2
Rck      ck_a       ck_r       {5k*rspread}                                         $ an RC delays ck about twice as much at fast_cold as at slow_hot
Cck      ck_r       vss        {3f*cspread}
Npc2     ck_b       ck_r       vdd        vdd  pmos_lvt  l=20n  nfin=3
Nnc2     ck_b       ck_r       vss        vss  nmos_lvt  l=20n  nfin=3
Npc3     ck_c       ck_b       vdd        vdd  pmos_lvt  l=20n  nfin=6
Nnc3     ck_c       ck_b       vss        vss  nmos_lvt  l=20n  nfin=6
Npc4     ck         ck_c       vdd        vdd  pmos_lvt  l=20n  nfin=16             $ slicer clock through 20 um of M4, 16 ps edge at slow_hot
Nnc4     ck         ck_c       vss        vss  nmos_lvt  l=20n  nfin=16

* ckb branch
Npk1     ckb_a      fine_b     vdd        vdd  pmos_lvt  l=20n  nfin=2              $ weak rise, so a dcd step is about 2.7 ps at slow_hot
Nnk1     ckb_a      fine_b     vss        vss  nmos_lvt  l=20n  nfin=4

* dcd steps
* Each step is a PMOS capacitor with its source and drain on the dcd line. A
* high line gives a channel over the lower half of the ckb_a rise, and a low
* line leaves only the overlap. Switched capacitors are not used here, because
* their floating bottom plates made a step depend on the codes held before it.
Nd0      dcd0       ckb_a      dcd0       vdd  pmos_lvt  l=20n  nfin=12
Nd1      dcd1       ckb_a      dcd1       vdd  pmos_lvt  l=20n  nfin=24
Nd2      dcd2       ckb_a      dcd2       vdd  pmos_lvt  l=20n  nfin=48
Nd3      dcd3       ckb_a      dcd3       vdd  pmos_lvt  l=20n  nfin=96

Npk2     ckb_b      ckb_a      vdd        vdd  pmos_lvt  l=20n  nfin=6
Nnk2     ckb_b      ckb_a      vss        vss  nmos_lvt  l=20n  nfin=6
Npk3     ckb_s      active_b   vdd        vdd  pmos_lvt  l=20n  nfin=32             $ series pair, each twice Npc4, so ckb rises as fast as ck
Npk4     ckb        ckb_b      ckb_s      vdd  pmos_lvt  l=20n  nfin=32
Nnk3     ckb        ckb_b      vss        vss  nmos_lvt  l=20n  nfin=16
Nnk4     ckb        active_b   vss        vss  nmos_lvt  l=20n  nfin=16

* ckb hold
* hold is charged by every line pulse and drains through Rhold. active_b opens
* the ckb driver during a burst, so a burst ends with one long ckb pulse and
* ckb stays low while the line is quiet.
Nph      hold       ck_a       vdd        vdd  pmos_lvt  l=20n  nfin=2              $ recharges hold within one line pulse
Rhold    hold       vss        {200k*rspread}                                       $ hold crosses the threshold about 400 ps after the last pulse
Chold    hold       vss        {2f*cspread}
Npa      active_b   hold       vdd        vdd  pmos_lvt  l=20n  nfin=2
Nna      active_b   hold       vss        vss  nmos_lvt  l=20n  nfin=2

.ends rx_deskew
