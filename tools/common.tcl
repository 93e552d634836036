proc read_text {path what} {
    if {![file readable $path] || [file isdirectory $path]} {
        fail "the $what $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc spice_environment {options} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)]} {
        set env(SPICE_USERINIT_DIR) [file normalize $env(SPICE_USERINIT_DIR)]
        return
    }
    set env(PDK) ihp-sg13g2
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so ngspice cannot find the kit's start-up file"
    }
    set folder [file join [dict get $options dir] spiceinit]
    file mkdir $folder
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
    if {![file readable $kit]} {
        fail "cannot read the kit's ngspice start-up file $kit"
    }
    file copy -force $kit [file join $folder .spiceinit]
    set env(SPICE_USERINIT_DIR) $folder
}
