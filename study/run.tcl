# runs the project's testbenches on every candidate of the sleep study through signoff sim, a few
# at a time, and writes each run's figures to a file of its own under build/study/figures
#
#   tclsh study/run.tcl ?-j JOBS? ?-b BENCH,...? ?CANDIDATE ...?

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root study candidates.tcl]

set jobs 4
set benches {sleepleak retention mismatch penalty}
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -j {set jobs [lindex $argv 1]}
        -b {set benches [split [lindex $argv 1] ,]}
        default {error "usage: tclsh study/run.tcl ?-j JOBS? ?-b BENCH,...? ?CANDIDATE ...?"}
    }
    set argv [lrange $argv 2 end]
}
set folder [file join build study cands]
set corners {tt_025C_1v80 ss_100C_1v60}

# candidates: the schematic ones, the drawn cell's schematic, the variants of its extraction and
# the release 1 cell, extracted again from its committed layout and schematic
set release1 a70a0cc
file delete -force $folder
study::main [list $folder [file join build extracted mistack_dff_ds_1.spice]]
file mkdir [file join $folder release1_drawn source]
foreach {path name} {views/mag/mistack_dff_ds_1.mag mistack_dff_ds_1.mag views/cdl/mistack_dff_ds_1.cdl mistack_dff_ds_1.cdl} {
    set channel [open [file join $folder release1_drawn source $name] w]
    puts -nonewline $channel [exec git show $release1:$path]
    close $channel
}
exec signoff extract signoff/study.toml mistack_dff_ds_1 -D drawn=[file join $folder release1_drawn source] \
    -D candidate=[file join $folder release1_drawn source] \
    --to [file join $folder release1_drawn source] --out [file join build signoff study.extract] 2>@1
file rename [file join $folder release1_drawn source mistack_dff_ds_1.spice] [file join $folder release1_drawn mistack_dff_ds_1.cdl]
file delete -force [file join $folder release1_drawn source]

# the drawn candidates run against the extracted dff_1, the schematic ones against its schematic
foreach candidate [glob -tails -directory $folder *] {
    set reference [expr {[string match *drawn* $candidate] ? "build/extracted/mistack_dff_1.spice" : "build/cdl/mistack_dff_1.cdl"}]
    file copy -force $reference [file join $folder $candidate mistack_dff_1.cdl]
}
file mkdir [file join build study figures]
set candidates [lsort [glob -tails -directory $folder *]]
if {[llength $argv]} {
    set candidates $argv
}

# the variants of the drawn cell's extraction only change its sleep current and its rails' load
set queue {}
foreach candidate $candidates {
    foreach bench $benches {
        if {[string match drawn_* $candidate] && $bench ni {sleepleak penalty}} continue
        foreach corner $corners {
            lappend queue [list $candidate $bench $corner]
        }
    }
}

# a run's figures are the lines "name = value" that its bench printed, in the log of each run
# folder; over mismatch samples each figure gives its least and greatest value. A run that left no
# figure is recorded as failed with signoff's first line
proc figures {candidate bench corner out output} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $out spec $bench] *]]
    set values [dict create]
    foreach folder $folders {
        foreach log {command.log post.log} {
            set path [file join $folder $log]
            if {![file exists $path]} continue
            set channel [open $path r]
            foreach line [split [read $channel] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                    dict lappend values $name $value
                }
            }
            close $channel
        }
    }
    if {![dict size $values]} {
        set first [lindex [split [string trim $output] \n] 0]
        return [list "$candidate $corner $bench failed $first"]
    }
    set lines {}
    dict for {name list} $values {
        if {[llength $folders] > 1} {
            lappend lines "$candidate $corner $bench.$name.least [tcl::mathfunc::min {*}$list]" \
                "$candidate $corner $bench.$name.greatest [tcl::mathfunc::max {*}$list]"
        } else {
            lappend lines "$candidate $corner $bench.$name [lindex $list 0]"
        }
    }
    return $lines
}

set running {}
set results {}
proc start {job} {
    global running folder
    lassign $job candidate bench corner
    set out [file join build signoff study.$candidate.$bench.$corner]
    set command [list signoff sim signoff/study.toml $bench --schematic --corner $corner \
        -D candidate=[file join $folder $candidate] --out $out]
    if {$bench eq "mismatch"} {
        lappend command --samples 30
    }
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $job "" $out]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running results done
    lassign [dict get $running $channel] job text out
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $job $text $out]
        return
    }
    catch {close $channel}
    dict unset running $channel
    lassign $job candidate bench corner
    set lines [figures $candidate $bench $corner $out $text]
    set channel [open [file join build study figures $candidate.$bench.$corner.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts "done $candidate $bench $corner"
    set done 1
}

while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

puts "wrote build/study/figures"
