package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/spec
set work build/test/command
file delete -force $work
file mkdir $work
set outside [exec mktemp -d]

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc first_line {path} {
    lindex [split [slurp $path] \n] 0
}

# Exit status, standard output and standard error of bin/eldref started in a folder. With
# other set, it runs as the user nobody where the tests run as root, because root may write
# and read any file whatever its mode.
proc eldref_in {folder args} {
    global root work
    set command [list [file join $root bin eldref]]
    if {[lindex $args 0] eq "-other"} {
        set args [lrange $args 1 end]
        if {[exec id -u] == 0} {
            set command [list setpriv --reuid=[exec id -u nobody] --regid=[exec id -g nobody] \
                --clear-groups {*}$command]
        }
    }
    set output [file join $root $work stdout.txt]
    set errors [file join $root $work stderr.txt]
    set status 0
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$command {*}$args > $output 2> $errors} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error $message
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    list $status [string trim [slurp $output]] [string trim [slurp $errors]]
}

# from another folder

set spec [file join $root $cases window_1v43_1v9.yaml]
set limits build/window_1v43_1v9/window_1v43_1v9.limits.toml
file delete -force build/window_1v43_1v9

test command-1.1 {limits started outside the project writes under the project root} -body {
    lassign [eldref_in $outside limits $spec] status output errors
    list $status $errors [file exists $limits] [glob -nocomplain -directory $outside *]
} -result {0 {} 1 {}}

test command-1.2 {limits names the spec and its output by their paths in the project} -body {
    lindex [eldref_in $outside limits $spec] 1
} -result {limits: window_1v43_1v9, 1.43 V to 1.9 V, wrote build/window_1v43_1v9/window_1v43_1v9.limits.toml}

test command-1.3 {limits writes -o relative to the folder it was started in} -body {
    lassign [eldref_in $outside limits $spec -o here.limits.toml] status output errors
    list $status $errors [expr {[slurp $outside/here.limits.toml] eq [slurp $limits]}]
} -result {0 {} 1}

test command-1.4 {window started outside the project writes its benches and configuration under build/NAME} -body {
    file delete -force build/window_1v43_1v9
    lassign [eldref_in $outside window $spec] status output errors
    list $status $errors [file exists build/window_1v43_1v9/benches/line.sp] \
        [file exists build/window_1v43_1v9/benches/temp.sp] [file exists $limits] \
        [first_line build/window_1v43_1v9/window_1v43_1v9.toml]
} -result {0 {} 1 1 1 {# written by bin/eldref window from tests/cases/spec/window_1v43_1v9.yaml}}

test command-1.5 {window started in a subfolder reads a spec path relative to it} -body {
    lassign [eldref_in tests/cases/spec window window_1v43_1v9.yaml] status output errors
    list $status $errors [first_line build/window_1v43_1v9/window_1v43_1v9.toml]
} -result {0 {} {# written by bin/eldref window from tests/cases/spec/window_1v43_1v9.yaml}}

# The sizing's first line names the spec by its path in the project, as make check-sizing
# writes it, so -first is enough to show it.
set committed [first_line views/eldref_bgr.sizing.yaml]

test command-2.1 {size started outside the project names the spec as spec/NAME.yaml} -body {
    lassign [eldref_in $outside size [file join $root spec eldref_bgr.yaml] -first -o first.sizing.yaml] \
        status output errors
    list $status $errors [first_line $outside/first.sizing.yaml]
} -result [list 0 {} $committed]

test command-2.2 {size started in spec/ with the bare file name names it the same way} -body {
    lassign [eldref_in spec size eldref_bgr.yaml -first -o ../$work/from_spec.sizing.yaml] status output errors
    list $status $errors [first_line $work/from_spec.sizing.yaml]
} -result [list 0 {} $committed]

test command-2.3 {the committed first line names spec/eldref_bgr.yaml} -body {
    set committed
} -result {# written by bin/eldref size from spec/eldref_bgr.yaml, edit the specification and run it again}

file copy spec/eldref_bgr.yaml $outside/eldref_bgr.yaml

test command-2.4 {a spec outside the project is named by its full path, and size says so} -body {
    lassign [eldref_in $outside size eldref_bgr.yaml -first -o outside.sizing.yaml] status output errors
    list $status $errors [first_line $outside/outside.sizing.yaml] \
        [string match "*$outside/eldref_bgr.yaml lies outside the project*make check-sizing*" $output]
} -result [list 0 {} "# written by bin/eldref size from $outside/eldref_bgr.yaml, edit the specification and run it again" 1]

test command-2.5 {that sizing differs from one written from spec/ in its first line alone} -body {
    set inside [split [slurp $outside/first.sizing.yaml] \n]
    set elsewhere [split [slurp $outside/outside.sizing.yaml] \n]
    list [expr {[lindex $inside 0] eq [lindex $elsewhere 0]}] [expr {[lrange $inside 1 end] eq [lrange $elsewhere 1 end]}]
} -result {0 1}

# refusals

file mkdir $work/locked_folder
file attributes $work/locked_folder -permissions 0555
file copy $cases/window_1v6_1v8.yaml $work/unreadable.yaml
file attributes $work/unreadable.yaml -permissions 0000
file mkdir $work/folder
set channel [open $work/plain_file w]
close $channel

test command-3.1 {an unreadable spec is refused by name} -body {
    eldref_in . -other limits $work/unreadable.yaml -o $work/unreadable.limits.toml
} -match regexp -result {^1 {} {eldref: build/test/command/unreadable\.yaml:1: cannot read the specification: [^\n]*permission denied}$}

test command-3.2 {an output folder that is not writable is refused} -body {
    eldref_in . -other limits $cases/window_1v6_1v8.yaml -o $work/locked_folder/window.limits.toml
} -result {1 {} {eldref: cannot write build/test/command/locked_folder/window.limits.toml: the folder build/test/command/locked_folder is not writable}}

test command-3.3 {size refuses a folder that is not writable before it sizes} -body {
    eldref_in . -other size spec/eldref_bgr.yaml -o $work/locked_folder/eldref_bgr.sizing.yaml
} -result {1 {} {eldref: cannot write build/test/command/locked_folder/eldref_bgr.sizing.yaml: the folder build/test/command/locked_folder is not writable}}

test command-3.4 {window refuses a build folder that is not writable} -setup {
    file delete -force build/window_1v6_1v8
    file mkdir build/window_1v6_1v8
    file attributes build/window_1v6_1v8 -permissions 0555
} -body {
    eldref_in . -other window $cases/window_1v6_1v8.yaml
} -cleanup {
    file attributes build/window_1v6_1v8 -permissions 0755
} -result {1 {} {eldref: cannot write build/window_1v6_1v8/window_1v6_1v8.toml: the folder build/window_1v6_1v8 is not writable}}

test command-3.5 {an -o that is a folder is refused, by size before it sizes} -body {
    list [eldref_in . limits $cases/window_1v6_1v8.yaml -o $work/folder] \
        [eldref_in . size spec/eldref_bgr.yaml -o $work/folder]
} -result {{1 {} {eldref: build/test/command/folder is a folder; give the file to write}}\
    {1 {} {eldref: build/test/command/folder is a folder; give the file to write}}}

test command-3.6 {an -o that ends in a slash or is empty is refused} -body {
    list [eldref_in . limits $cases/window_1v6_1v8.yaml -o $work/new_folder/] \
        [eldref_in . limits $cases/window_1v6_1v8.yaml -o {}]
} -result {{1 {} {eldref: -o 'build/test/command/new_folder/' names a folder; give the file to write}}\
    {1 {} {eldref: -o '' names a folder; give the file to write}}}

test command-3.7 {an -o below a plain file is refused} -body {
    eldref_in . limits $cases/window_1v6_1v8.yaml -o $work/plain_file/window.limits.toml
} -result {1 {} {eldref: cannot write build/test/command/plain_file/window.limits.toml: build/test/command/plain_file is a file, not a folder}}

test command-3.8 {an -o that is the spec itself is refused and the spec kept} -body {
    file copy -force $cases/window_1v6_1v8.yaml $work/window_1v6_1v8.yaml
    list {*}[eldref_in . limits $work/window_1v6_1v8.yaml -o ./$work/../command/window_1v6_1v8.yaml] \
        [expr {[slurp $work/window_1v6_1v8.yaml] eq [slurp $cases/window_1v6_1v8.yaml]}]
} -result {1 {} {eldref: -o ./build/test/command/../command/window_1v6_1v8.yaml is the specification itself} 1}

test command-3.9 {a link to a locked limits file is refused and the file kept} -body {
    set locked [slurp signoff/eldref_bgr_1v62_1v95.limits.toml]
    file link -symbolic $work/link.toml [file join $root signoff eldref_bgr_1v62_1v95.limits.toml]
    list {*}[eldref_in . limits $cases/window_1v6_1v8.yaml -o $work/link.toml] \
        [expr {[slurp signoff/eldref_bgr_1v62_1v95.limits.toml] eq $locked}]
} -match glob -result {1 {} {eldref: signoff/eldref_bgr_1v62_1v95.limits.toml is in signoff/*locked*} 1}

test command-3.10 {refused runs write nothing} -body {
    list [glob -nocomplain -directory $work/locked_folder *] [glob -nocomplain -directory $work/folder *] \
        [file exists $work/new_folder] [file exists $work/unreadable.limits.toml] \
        [glob -nocomplain -directory build/window_1v6_1v8 *]
} -result {{} {} 0 0 {}}

# name key and file name

# a copy of a case window under another file name, with its name key set
proc renamed {file name} {
    global cases work
    set path $work/$file
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^name: .*$} [slurp $cases/window_1v6_1v8.yaml] "name: $name"]
    close $channel
    return $path
}

renamed window_a.yaml window_b

test command-4.1 {a name key that differs from the file name is refused by size, limits and window alike} -body {
    set result {}
    foreach run [list [list size $work/window_a.yaml -o $work/window_a.sizing.yaml] \
            [list limits $work/window_a.yaml] [list window $work/window_a.yaml]] {
        lappend result [eldref_in . {*}$run]
    }
    lsort -unique $result
} -result {{1 {} {eldref: build/test/command/window_a.yaml:1: name window_b differs from the file name window_a.yaml; make builds a window by its file name, so set name to window_a or rename the file to window_b.yaml}}}

test command-4.2 {the refused name writes nothing by either name, and size starts no sizing} -body {
    list [file exists $work/window_a.sizing.yaml] [file exists views/window_b.sizing.yaml] \
        [file exists views/window_a.sizing.yaml] [file exists build/window_b] [file exists build/window_a] \
        [file exists build/eldref/null/window_b]
} -result {0 0 0 0 0 0}

test command-4.3 {a name key equal to the file name is accepted as before} -body {
    renamed window_b.yaml window_b
    lassign [eldref_in . limits $work/window_b.yaml -o $work/window_b.limits.toml] status output errors
    lassign [eldref_in . size $work/window_b.yaml -first -o $work/window_b.sizing.yaml] size_status
    list $status $errors $output $size_status [file exists $work/window_b.sizing.yaml]
} -result {0 {} {limits: window_b, 1.6 V to 1.8 V, wrote build/test/command/window_b.limits.toml} 0 1}

test command-4.4 {a file name with a suffix to the name key is refused} -body {
    file copy spec/eldref_bgr.yaml $work/eldref_bgr_x.yaml
    list {*}[eldref_in . size $work/eldref_bgr_x.yaml -o $work/eldref_bgr_x.sizing.yaml] \
        [file exists $work/eldref_bgr_x.sizing.yaml]
} -result {1 {} {eldref: build/test/command/eldref_bgr_x.yaml:1: name eldref_bgr differs from the file name eldref_bgr_x.yaml; make builds a window by its file name, so set name to eldref_bgr_x or rename the file to eldref_bgr.yaml} 0}

test command-4.5 {a name key that differs from the file name only in case is refused} -body {
    renamed Window_c.yaml window_c
    eldref_in . limits $work/Window_c.yaml -o $work/window_c.limits.toml
} -result {1 {} {eldref: build/test/command/Window_c.yaml:1: name window_c differs from the file name Window_c.yaml; make builds a window by its file name, so set name to Window_c or rename the file to window_c.yaml}}

test command-4.6 {a missing name key is refused by all three commands} -body {
    set result {}
    foreach command {size limits window} {
        lappend result [eldref_in . $command $cases/missing_name.yaml]
    }
    lsort -unique $result
} -result {{1 {} {eldref: tests/cases/spec/missing_name.yaml:1: missing key name}}}

file attributes $work/unreadable.yaml -permissions 0644
file attributes $work/locked_folder -permissions 0755
file delete -force $outside build/window_1v6_1v8
cleanupTests
