# ==============================================================================
# model.tcl                  Block characterisation, then the link model
# ==============================================================================
#
# usage: tclsh benches/model.tcl [--corner tt] [--wire-scale 1] [--dir DIR]
#
# Under signoff the corner, cells and folder come from the SIGNOFF_ variables.

source [file join [file dirname [info script]] characterise.tcl]

bench_setup model
characterise
set figures [run_model]
puts "bench_cpu_s = [format %.1f [expr {$cpu_total + [spice::figure $figures model_cpu_s]}]]"
