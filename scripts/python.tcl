# The interpreter of the project's virtual environment, which make setup makes
# Expects root to be set to the project's root.

set python [file join $root build venv bin python3]

# Model and bench measurements on the interpreter's path
set ::env(PYTHONPATH) [join [list [file join $root model] [file join $root benches python]] :]

proc read_text {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Stop with a plain message when the set-up has not run
proc need_python {} {
    if {![file executable $::python]} {
        puts stderr "no virtual environment at $::python: run make setup first"
        exit 1
    }
}
