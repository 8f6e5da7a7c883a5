# ==============================================================================
# crossed_corners.tcl        Crossed corners outside sign-off
# ==============================================================================

set crossed_corners {
    ss_cold           {process ss  vdd 0.665  temp -40  rspread 0.85  cspread 1.10}
    ff_hot_low        {process ff  vdd 0.665  temp 125  rspread 1.15  cspread 0.90}
    ss_passives_fast  {process ss  vdd 0.665  temp 125  rspread 1.15  cspread 0.90}
    ff_passives_slow  {process ff  vdd 0.735  temp -40  rspread 0.85  cspread 1.10}
}
