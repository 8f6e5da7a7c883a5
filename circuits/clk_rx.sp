* ==============================================================================
* clk_rx.sp                  Forwarded clock receiver, AC-coupled
* ==============================================================================

.subckt clk_rx inp inn ck vdd vss
Cp   inp  gp  {25f*cspread}
Cn   inn  gn  {25f*cspread}
Np1  ap gp vdd vdd pmos_lvt l=20n nfin=3
Nn1  ap gp vss vss nmos_lvt l=20n nfin=3
Rp   ap gp {40k*rspread}
Np2  an gn vdd vdd pmos_lvt l=20n nfin=3
Nn2  an gn vss vss nmos_lvt l=20n nfin=3
Rn   an gn {40k*rspread}
Np3  bp ap vdd vdd pmos_lvt l=20n nfin=3
Nn3  bp ap vss vss nmos_lvt l=20n nfin=3
Np4  bn an vdd vdd pmos_lvt l=20n nfin=3
Nn4  bn an vss vss nmos_lvt l=20n nfin=3
Np5  bp bn vdd vdd pmos_lvt l=20n nfin=1
Nn5  bp bn vss vss nmos_lvt l=20n nfin=1
Np6  bn bp vdd vdd pmos_lvt l=20n nfin=1
Nn6  bn bp vss vss nmos_lvt l=20n nfin=1
Np7  cn bp vdd vdd pmos_lvt l=20n nfin=3
Nn7  cn bp vss vss nmos_lvt l=20n nfin=3
Np8  cp bn vdd vdd pmos_lvt l=20n nfin=3
Nn8  cp bn vss vss nmos_lvt l=20n nfin=3
Np9  ck cn vdd vdd pmos_lvt l=20n nfin=8
Nn9  ck cn vss vss nmos_lvt l=20n nfin=8
.ends clk_rx
