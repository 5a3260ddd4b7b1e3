# Test case helpers

proc pass {name} {
    puts "PASS $name"
    flush stdout
}

proc fail {name reason} {
    puts "FAIL $name: $reason"
    flush stdout
    set ::failures 1
}

# Compare a number with its known answer
proc near {name value want tolerance} {
    if {![string is double -strict $value]} {
        fail $name "no number ($value)"
    } elseif {abs($value - $want) > $tolerance} {
        fail $name "got $value, want $want within $tolerance"
    } else {
        pass $name
    }
}

# Expect a script to raise an error
proc refuses {name script} {
    if {[catch {uplevel 1 $script} message]} {
        pass $name
        puts "    refused as expected: [lindex [split $message \n] 0]"
    } else {
        fail $name "accepted input that must fail (returned $message)"
    }
}

set ::failures 0
proc done {} {
    exit $::failures
}
