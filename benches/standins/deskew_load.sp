* ==============================================================================
* deskew_load.sp             Stand-in load of a deskew input
* ==============================================================================

.subckt deskew_load ck_in vdd vss
Cload ck_in vss 1f
.ends deskew_load
