* ==============================================================================
* clk_rx.sp                  Forwarded clock receiver, AC-coupled
* ==============================================================================

.subckt clk_rx inp inn ck vdd vss

* slicer input copies
* The data amplifier drives two slicers, so the clock amplifier gets the
* same gate load and its delay tracks a data bit's over the corners.
Nslice_p vss      inp      vss      vss  nmos_lvt  l=20n  nfin=24     $ two slicer input pairs, averaged over a cycle
Nslice_n vss      inn      vss      vss  nmos_lvt  l=20n  nfin=24

* coupling
Cp     inp      gp       {4f*cspread}                                $ small against the slicer copies
Cn     inn      gn       {4f*cspread}

* self-biased input inverters
* Feedback holds each gate at its own trip point, so no DC offset of the
* amplifier reaches the duty cycle.
Np1    ap       gp       vdd      vdd  pmos_lvt  l=20n  nfin=3      $ gain about 5.7 at 4 GHz
Nn1    ap       gp       vss      vss  nmos_lvt  l=20n  nfin=3
Rp     ap       gp       {240k*rspread}                              $ input corner near 1 GHz with Cp
Np2    an       gn       vdd      vdd  pmos_lvt  l=20n  nfin=3
Nn2    an       gn       vss      vss  nmos_lvt  l=20n  nfin=3
Rn     an       gn       {240k*rspread}

* second stage
Np3    bp       ap       vdd      vdd  pmos_lvt  l=20n  nfin=3      $ same ratio, same trip point as stage 1
Nn3    bp       ap       vss      vss  nmos_lvt  l=20n  nfin=3
Np4    bn       an       vdd      vdd  pmos_lvt  l=20n  nfin=3
Nn4    bn       an       vss      vss  nmos_lvt  l=20n  nfin=3

* cross-coupled pair
Np5    bp       bn       vdd      vdd  pmos_lvt  l=20n  nfin=1      $ weak, so stage 2 overrides it
Nn5    bp       bn       vss      vss  nmos_lvt  l=20n  nfin=1
Np6    bn       bp       vdd      vdd  pmos_lvt  l=20n  nfin=1
Nn6    bn       bp       vss      vss  nmos_lvt  l=20n  nfin=1

* output buffer
Np7    cn       bp       vdd      vdd  pmos_lvt  l=20n  nfin=3
Nn7    cn       bp       vss      vss  nmos_lvt  l=20n  nfin=3
Np8    cp       bn       vdd      vdd  pmos_lvt  l=20n  nfin=3      $ dummy, loads bn like bp
Nn8    cp       bn       vss      vss  nmos_lvt  l=20n  nfin=3
Np9    ck       cn       vdd      vdd  pmos_lvt  l=20n  nfin=8      $ two spine branch drivers
Nn9    ck       cn       vss      vss  nmos_lvt  l=20n  nfin=8

.ends clk_rx
