* ==============================================================================
* rx_term.sp                 Receiver termination, centre tapped
* ==============================================================================

.subckt rx_term padp padn ct vdd vss

* termination
Rterm_p  padp  ct   {50*rspread}
Rterm_n  padn  ct   {50*rspread}

* centre tap
Cct      ct    vss  {1p*cspread}   $ the driver sets the line common mode

.ends rx_term
