* ==============================================================================
* pad.sp                     Bond pad with its ESD load
* ==============================================================================

.subckt pad pad vdd vss

Cpad  pad  vss  {150f*cspread}   $ pad and ESD diodes

.ends pad
