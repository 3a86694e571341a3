# Run decks for the command benches: signoff's header and cells, then a bench
namespace eval deck {
    variable bench ""
}

# Prints the bench's message and ends the command with a failure, as signoff
# needs from a command whose simulation failed.
proc deck::fail {message} {
    variable bench
    puts stderr "$bench: $message"
    exit 1
}

# Reads the signoff environment and the bench deck. Returns a dict of what
# deck::run needs, or fails with the missing name.
proc deck::setup {bench} {
    global env
    set deck::bench $bench
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set root [pwd]
    set handle [open [file join $root benches $bench.sp]]
    set lines [split [read $handle] "\n"]
    close $handle
    set handle [open $env(SIGNOFF_HEADER)]
    set header [split [read $handle] "\n"]
    close $handle
    return [dict create root $root folder $env(SIGNOFF_DIR) bench $bench lines $lines \
        header $header netlist $env(SIGNOFF_NETLIST) \
        osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]]
}

# Writes one run deck and runs it in its own ngspice. The bench's .include
# paths become absolute, $ROOT becomes the project, each line matching a
# pattern of the list {pattern replacement ...} is replaced, and the header's
# .temp is dropped when keep_temperature is 0. Every run of the same netlist
# and seed draws the same mismatch sample. Returns the log's text.
proc deck::run {setup name replacements keep_temperature} {
    set root [dict get $setup root]
    set folder [dict get $setup folder]
    set lines [dict get $setup lines]
    set deck_name [file join $folder [dict get $setup bench]_$name.sp]
    set osdi [dict get $setup osdi]
    set deck [open $deck_name w]
    puts $deck [lindex $lines 0]
    puts $deck ".control\npre_osdi $osdi/psp103.osdi\npre_osdi $osdi/psp103_nqs.osdi\n.endc"
    foreach line [lrange [dict get $setup header] 1 end] {
        if {$keep_temperature || ![regexp {^\.temp } $line]} { puts $deck $line }
    }
    puts $deck ".include [dict get $setup netlist]"
    foreach line [lrange $lines 1 end] {
        regsub {^\.include (\S+)} $line ".include [file join $root \\1]" line
        foreach {pattern replacement} $replacements {
            if {[regexp $pattern $line]} { set line $replacement }
        }
        puts $deck [string map [list {$ROOT} $root] $line]
    }
    close $deck
    set log [file join $folder [dict get $setup bench]_$name.log]
    set status [catch {exec ngspice -b $deck_name > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle

    # The bench's own error line, or the simulator's stop, says more than the
    # exit status, so it goes into the message.
    if {$status} {
        set reason $message
        if {[regexp -line {^\S+: error: .*$|^.*Timestep too small.*$} $text line]} {
            set reason $line
        }
        error "ngspice failed in the $name run: $reason"
    }
    return $text
}
