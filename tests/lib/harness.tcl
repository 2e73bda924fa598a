# TEST HARNESS
proc check {name body} {
    # set by the test script before it sources this file
    global test_group
    if {[catch {uplevel 1 $body} message]} {
        puts "FAIL $test_group.$name: [string map {\n { }} $message]"
    } else {
        puts "PASS $test_group.$name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc read_text {path} {
    set f [open $path rb]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path wb]
    puts -nonewline $f $text
    close $f
}
