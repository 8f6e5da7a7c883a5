# ==============================================================================
# crossed.tcl                Block benches at the crossed corners
# ==============================================================================
#
# usage: tclsh benches/crossed.tcl [--dir DIR] [--corners a,b] [--blocks a,b]
#                                  [--summarise]
# --summarise reads the run folders of an earlier run and writes the summary
# only. The exit status is 1 when a row is missed or a bench did not finish.

source [file join [file dirname [info script]] .. scripts spice.tcl]

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The crossed corners are defined in crossed_corners.tcl. Each one pairs two
# ends of the specification's ranges that the three sign-off corners keep
# apart:
#   ss_cold           slow devices at -40 C, where thresholds are highest
#   ff_hot_low        fast devices at 125 C on the low supply, for the
#                     fastest edges the low supply allows
#   ss_passives_fast  slow devices with high resistors and low capacitors
#   ff_passives_slow  fast devices with low resistors and high capacitors
# The last two move the passives against the transistors in both directions.

set corners [dict keys [spice::crossed_corners]]

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Each block's shortest bench, cheapest first. @CORNER@ and @DIR@ are filled in
# for every run; the channel has no corner parameter and runs once.

set benches {
    channel    {python channel/build_channel.py --check}
    driver     {tclsh benches/driver.tcl --corner @CORNER@ --dir @DIR@}
    clock_path {tclsh benches/blocks/clock_path.tcl @CORNER@ -dir @DIR@}
    demux      {tclsh benches/blocks/demux.tcl --corner @CORNER@ --dir @DIR@}
    tx_front   {tclsh benches/blocks/tx_front.tcl --corner @CORNER@ --dir @DIR@}
    rx_front   {tclsh benches/blocks/rx_front.tcl -corner @CORNER@ -dir @DIR@ -only ac,dac,prbs}
    deskew     {tclsh benches/blocks/deskew.tcl --corner @CORNER@ --dir @DIR@}
}
set once {channel}

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
# Rows of the locked limits file (spec NAME) and the blocks' own targets from
# the architecture's block table. A figure printed several times must meet its
# bounds every time.

set targets {
    channel    sdd21_db                 {>=-4.05 <=-3.95}  "generator check"
    channel    fext_left_db             {>=-30.2 <=-29.8}  "generator check"
    channel    fext_right_db            {>=-30.2 <=-29.8}  "generator check"
    channel    zdiff_ohm                {>=99 <=101}       "generator check"
    channel    r_ch_ohm                 {>=0 <=12}         "generator check"

    driver     vod_far_mv               {>=110 <=190}      "spec vod"
    driver     vcm_mv                   {>=300 <=400}      "spec vcm"
    driver     vcm_mismatch_mv          {>=300 <=400}      "spec vcm_mismatch"
    driver     vod_mismatch_mv          {>=110 <=190}      "spec vod_mismatch, stretch"
    driver     rl_db                    {>=10}             "spec return_loss"
    driver     seeds                    {>=20}             "spec driver_seeds"
    driver     i_error_pct              {>=-4 <=4}         "tx_driver source error"
    driver     cm_phase_margin_deg      {}                 "-"
    driver     servo_phase_margin_deg   {}                 "-"

    clock_path front_ck_b0_duty_pct     {>=42 <=58}        "within the dcd trim, +-20 ps of 250 ps"
    clock_path clock_amp_gain_4ghz      {}                 "-"
    clock_path data_amp_gain_4ghz       {}                 "-"
    clock_path amp_delay_difference_ps  {}                 "-"
    clock_path front_ck_b0_swing_pct    {}                 "-"

    demux      state0_bit_errors        {=0}               "demux bench"
    demux      state1_bit_errors        {=0}               "demux bench"
    demux      state0_bits_compared     {>=64}             "demux bench"
    demux      state1_bits_compared     {>=64}             "demux bench"
    demux      state_word_shift_bits    {=2}               "demux bench"
    demux      elastic_bit_errors       {=0}               "spec elastic_capture"
    demux      elastic_setup_ps         {}                 "-"
    demux      elastic_hold_ps          {}                 "-"

    tx_front   bit_errors               {=0}               "tx_front bench"
    tx_front   pad_rise_min_ps          {>=20}             "tx_predriver pad edge 20-35 ps"
    tx_front   pad_rise_max_ps          {<=35}             "tx_predriver pad edge 20-35 ps"
    tx_front   pad_fall_min_ps          {>=20}             "tx_predriver pad edge 20-35 ps"
    tx_front   pad_fall_max_ps          {<=35}             "tx_predriver pad edge 20-35 ps"
    tx_front   pmos_overlap_min_ps      {>0}               "tx_predriver make before break"
    tx_front   nmos_overlap_min_ps      {>0}               "tx_predriver make before break"
    tx_front   slot_margin_ps           {>=50}             "tx_front bench retiming"
    tx_front   latch_setup_ps           {>=50}             "tx_front bench retiming"
    tx_front   latch_hold_ps            {>=50}             "tx_front bench retiming"
    tx_front   clock_to_data_min_ps     {>=-2}             "tx_front bench alignment"
    tx_front   clock_to_data_max_ps     {<=2}              "tx_front bench alignment"
    tx_front   clock_pad_to_data_min_ps {>=-2}             "tx_front bench alignment"
    tx_front   clock_pad_to_data_max_ps {<=2}              "tx_front bench alignment"
    tx_front   data_lane_mw             {<=0.5}            "power budget"
    tx_front   clock_lane_mw            {<=0.5}            "power budget"

    rx_front   amp_gain                 {>=1.5 <=2.5}      "rx_amp gain"
    rx_front   amp_bandwidth_ghz        {>=6}              "rx_amp bandwidth"
    rx_front   trim_range_low           {<=-150}           "rx_slicer trim range"
    rx_front   trim_range_high          {>=150}            "rx_slicer trim range"
    rx_front   trim_step_max            {<=6}              "rx_slicer LSB"
    rx_front   trim_monotonic           {=1}               "rx_slicer monotonic"
    rx_front   prbs_errors_d0           {=0}               "rx_front bench PRBS"
    rx_front   prbs_errors_d1           {=0}               "rx_front bench PRBS"
    rx_front   clock_to_q_a_max_ps_d0   {}                 "-"
    rx_front   clock_to_q_b_max_ps_d0   {}                 "-"

    deskew     range_ps                 {>=250}            "rx_deskew range"
    deskew     monotonic                {=1}               "rx_deskew monotonic"
    deskew     fine_over_coarse         {>1}               "rx_deskew fine range over a tap"
    deskew     largest_step_ps          {<=3}              "rx_deskew step, stretch"
    deskew     dcd_monotonic            {=1}               "rx_deskew dcd"
    deskew     spacing_dcd0_ps          {<=105}            "rx_deskew dcd reaches 125 ps -20 ps"
    deskew     spacing_dcd15_ps         {>=145}            "rx_deskew dcd reaches 125 ps +20 ps"
    deskew     change_ck_runts          {=0}               "rx_deskew code change"
    deskew     change_ckb_runts         {=0}               "rx_deskew code change"
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set dir       [file join $spice::root build crossed]
set blocks    [dict keys $benches]
set summarise 0
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -- $key {
        --dir       { set arguments [lassign $arguments dir] }
        --corners   { set arguments [lassign $arguments value]; set corners [split $value ,] }
        --blocks    { set arguments [lassign $arguments value]; set blocks [split $value ,] }
        --summarise { set summarise 1 }
        default     { spice::fail "unknown option $key" }
    }
}
foreach block $blocks {
    if {![dict exists $benches $block]} { spice::fail "no bench for block $block" }
}
foreach corner $corners { spice::corner $corner }
set dir [file normalize $dir]

# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

# CPU seconds of every finished child process, ngspice under a bench included
proc child_cpu {} {
    set text [spice::read_file /proc/self/stat]
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# Every bench reads circuits/ as it starts, so a digest is kept with each run
# to show whether the circuits changed during a long sweep.
proc circuits_digest {} {
    set paths [lsort [glob -directory [file join $spice::root circuits] *.sp */*.sp]]
    return [lindex [exec cat {*}$paths | md5sum] 0]
}

proc run_folder {block corner} {
    global dir once
    return [file join $dir $block [expr {$block in $once ? "all" : $corner}]]
}

# One bench at one corner. The bench's own exit status is kept, because
# tx_front and demux exit 1 on a missed limit and still print their figures.
proc run_bench {block corner} {
    global benches env
    set folder [run_folder $block $corner]
    file delete -force $folder
    file mkdir $folder
    set command [string map [list @CORNER@ $corner @DIR@ $folder] [dict get $benches $block]]
    if {[lindex $command 0] eq "python"} { lset command 0 [file join $spice::root .venv bin python] }

    # rx_front looks vdd and rspread up in the locked table unless these two
    # are set, so they are passed for every corner
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    if {$block eq "rx_front"} {
        set c [spice::corner $corner]
        set env(SIGNOFF_VDD) [dict get $c vdd]
        set env(SIGNOFF_RSPREAD) [dict get $c rspread]
    }

    set digest [circuits_digest]
    set before [child_cpu]
    set here [pwd]
    cd $spice::root
    set status [catch {exec {*}$command > [file join $folder out.txt] 2> [file join $folder err.txt]} message options]
    cd $here
    set cpu [expr {[child_cpu] - $before}]
    foreach name {SIGNOFF_VDD SIGNOFF_RSPREAD} { unset -nocomplain env($name) }

    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} { set code [lindex $error 2] }
    }
    spice::write_file [file join $folder run.txt] \
        "command = $command\nexit = $code\ncpu_s = [format %.1f $cpu]\ncircuits = $digest\n"
    puts stderr [format "crossed: %-10s %-17s exit %d, %.1f CPU-s" $block $corner $code $cpu]
}

if {!$summarise} {
    if {![info exists env(SPICE_USERINIT_DIR)]} { set env(SPICE_USERINIT_DIR) [file join $spice::root build spiceinit] }
    foreach block $blocks {
        foreach corner [expr {$block in $once ? [list -] : $corners}] { run_bench $block $corner }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Figures of a bench's output as a dict of value lists. Prefixes such as
# rx_front.ss_cold. are dropped. Values are kept as printed, so a garbled one
# fails its row instead of vanishing.
proc read_figures {path} {
    set figures [dict create]
    foreach line [split [spice::read_file $path] \n] {
        if {![regexp {^\s*([A-Za-z][\w.-]*)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        dict lappend figures [lindex [split $name .] end] $value
    }
    return $figures
}

proc read_run {folder} {
    set run [dict create]
    foreach line [split [spice::read_file [file join $folder run.txt]] \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> key value]} { dict set run $key $value }
    }
    foreach key {exit cpu_s circuits} {
        if {![dict exists $run $key]} { spice::fail "$folder/run.txt has no $key" }
    }
    return $run
}

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

proc meets {value bound} {
    if {![regexp {^(>=|<=|>|<|=)(-?[0-9.]+)$} $bound -> relation limit]} { spice::fail "bad bound $bound" }
    switch -- $relation {
        >= { return [expr {$value >= $limit}] }
        <= { return [expr {$value <= $limit}] }
        >  { return [expr {$value > $limit}] }
        <  { return [expr {$value < $limit}] }
        =  { return [expr {$value == $limit}] }
    }
}

# least and greatest of the values, the one shown when they agree
proc span {values} {
    foreach value $values {
        if {![string is double -strict $value]} { return "garbled '$value'" }
    }
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$low == $high} { return $low }
    return "$low to $high"
}

# Rows of one run: block corner figure value limit source met
proc judge {block corner figures} {
    global targets
    set rows {}
    foreach {name figure bounds source} $targets {
        if {$name ne $block} continue
        if {![dict exists $figures $figure]} {
            set met [expr {[llength $bounds] ? "no" : "-"}]
            lappend rows [list $block $corner $figure missing [join $bounds " "] $source $met]
            continue
        }
        set values [dict get $figures $figure]
        set met [expr {[llength $bounds] ? "yes" : "-"}]
        foreach value $values {
            foreach bound $bounds {
                if {![string is double -strict $value] || ![meets $value $bound]} { set met no }
            }
        }
        lappend rows [list $block $corner $figure [span $values] [join $bounds " "] $source $met]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

proc table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set lines {}
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths { lappend cells [format "%-*s" $width $cell] }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

set rows {}
set runs {}
set missed 0
foreach block $blocks {
    foreach corner [expr {$block in $once ? [list -] : $corners}] {
        set folder [run_folder $block $corner]
        if {![file exists [file join $folder run.txt]]} {
            lappend runs [list $block $corner - - - "not run"]
            incr missed
            continue
        }
        set run [read_run $folder]
        set code [dict get $run exit]
        set figures [read_figures [file join $folder out.txt]]
        set judged [judge $block $corner $figures]
        if {[dict size $figures] == 0} { set judged [list [list $block $corner - "no figures" - "-" no]] }
        lappend rows {*}$judged
        foreach row $judged { if {[lindex $row end] eq "no"} { incr missed } }

        # the first line a bench writes on stderr names its failure or miss
        set note ""
        set errors [string trim [spice::read_file [file join $folder err.txt]]]
        if {$errors ne ""} { set note [lindex [split $errors \n] 0] }
        if {$code != 0 && $note eq ""} { set note "exit $code" }
        lappend runs [list $block $corner $code [dict get $run cpu_s] [string range [dict get $run circuits] 0 7] $note]
    }
}

set text "Crossed corners\n\n"
dict for {name c} [spice::crossed_corners] {
    if {$name ni $corners} continue
    append text [format "%-17s %s, %.3f V, %s C, rspread %.2f, cspread %.2f\n" $name \
        [string toupper [dict get $c process]] [dict get $c vdd] [dict get $c temp] [dict get $c rspread] [dict get $c cspread]]
}
append text "\nThe channel model has no temperature, rspread or cspread, so it runs once with its own checks.\n"
append text "\nFigures\n\n"
append text [table {block corner figure value limit source met} $rows]
append text "\n\nRuns\n\n"
append text [table {block corner exit cpu_s circuits note} $runs]
set cpu 0.0
foreach run $runs { if {[string is double -strict [lindex $run 3]]} { set cpu [expr {$cpu + [lindex $run 3]}] } }
append text "\n\nTotal CPU: [format %.0f $cpu] s. Rows missed or missing: $missed.\n"

file mkdir $dir
spice::write_file [file join $dir summary.txt] $text
puts $text
exit [expr {$missed > 0}]
