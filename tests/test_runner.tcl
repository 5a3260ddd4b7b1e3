# Runner self-test
source [file join [file dirname [info script]] lib check.tcl]

# Run the runner on cases that must fail
set scratch [file join [pwd] build tests runner]
file delete -force $scratch
file mkdir [file join $scratch tests lib]
file copy tests/run.tcl tests/lib/check.tcl $scratch/tests/
file rename $scratch/tests/check.tcl $scratch/tests/lib/check.tcl
set fh [open $scratch/tests/test_silent.tcl w]; puts $fh "exit 0"; close $fh
set fh [open $scratch/tests/test_crash.tcl w]; puts $fh "puts {PASS one}\nerror boom"; close $fh
catch {exec tclsh $scratch/tests/run.tcl 2>@1} output
if {[regexp {(?n)^1 passed, 2 failed$} $output]} {
    pass runner_counts_silent_and_crashed_scripts
} else {
    fail runner_counts_silent_and_crashed_scripts "closing line was [lindex [split [string trim $output] \n] end]"
}
done
