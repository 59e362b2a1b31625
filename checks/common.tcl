proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

proc check_format {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        fail "$path:1: not a Magic layout"
    }
    set number 0
    set ended 0
    foreach line $lines {
        incr number
        if {$number == 1 || $line eq ""} {
            continue
        }
        if {$ended} {
            fail "$path:$number: text after the end marker"
        }
        if {$line eq "<< end >>"} {
            set ended 1
            continue
        }
        set word [lindex [split $line] 0]
        switch -- $word {
            tech - magscale - timestamp - use - string - flabel - rlabel - port {
            }
            rect - box {
                if {![regexp {^(rect|box)( -?[0-9]+){4}$} $line]} {
                    fail "$path:$number: unreadable $word line"
                }
            }
            transform {
                if {![regexp {^transform( -?[0-9]+){6}$} $line]} {
                    fail "$path:$number: unreadable transform line"
                }
            }
            << {
                if {![regexp {^<< [a-z0-9_]+ >>$} $line]} {
                    fail "$path:$number: unreadable section line"
                }
            }
            default {
                fail "$path:$number: unknown line '$line'"
            }
        }
    }
    if {!$ended} {
        fail "$path: no end marker, the file is cut short"
    }
}
