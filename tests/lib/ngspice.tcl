# ngspice runs of the measurement tests
# The caller sets ::root (the project) and ::scratch (its run folders) before it runs a case.

# Make the ngspice start-up file and point ngspice at it
proc use_spiceinit {} {
    if {![file exists [file join $::root build sim .spiceinit]]} {
        puts "writing build/sim/.spiceinit"
        exec make -C $::root spiceinit
    }
    set ::env(SPICE_USERINIT_DIR) [file join $::root build sim]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read .param values from a deck
proc deck_parameters {path} {
    set scale {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set values {}
    foreach line [regexp -all -inline -line {^\.param .*$} [read_text $path]] {
        foreach {- name number suffix} [regexp -all -inline -nocase {(\w+)=([0-9.eE+-]+)(meg|[kmunpf])?} $line] {
            set value [expr {double($number)}]
            if {$suffix ne ""} {
                set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
            }
            dict set values $name $value
        }
    }
    return $values
}

# Run ngspice and collect its figures and complaints
# A failed .meas leaves the param and let lines that use it running, so every
# error, warning or failed line counts against the whole run.
proc simulate {case deck} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    cd $folder
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $deck 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $::root
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not start: $output"
    }
    regsub {\n?child process exited abnormally$} $output "" output
    set handle [open [file join $folder ngspice.log] w]
    puts $handle $output
    close $handle

    set figures {}
    set complaints {}
    foreach line [split $output \n] {
        if {[regexp {^(Circuit|Reset re-loads circuit):} $line]} {
            continue
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line - name value]} {
            dict lappend figures [string tolower $name] $value
        }
        if {[regexp -nocase {error|fail|warning|no such|undefined|invalid|abort|cannot} $line]} {
            lappend complaints [string trim $line]
        }
    }
    if {$status} {
        lappend complaints "ngspice exited with an error"
    }
    puts [format "    %-26s %5.2f s, %d figures, %d complaints" $case $seconds [dict size $figures] [llength $complaints]]
    dict create figures $figures complaints $complaints
}

# Return every value printed under a name
# Complaints and a failed value make it an error.
proc readings {run name} {
    if {[dict exists $run setup]} {
        error "could not run: [dict get $run setup]"
    }
    set complaints [dict get $run complaints]
    if {[llength $complaints]} {
        set worst [lsearch -inline -regexp -nocase $complaints {error|fail}]
        error "ngspice complained: [expr {$worst ne "" ? $worst : [lindex $complaints 0]}]"
    }
    if {![dict exists $run figures $name]} {
        error "no $name printed"
    }
    set values [dict get $run figures $name]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name = $value"
        }
    }
    return $values
}
