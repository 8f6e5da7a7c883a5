========================
Lobvane design failures
========================

1 Failures
==========

Every design failure met while building the slice is kept here with its
symptom, cause, fix and the run that showed it. Runs are named by bench,
corner and the netlist they used (schematic with estimated wire loads).

