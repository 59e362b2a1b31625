package require yaml

# Each generator sets generator to the name its messages carry before it sources this file.
# A Tcl error leaves Magic at its prompt with status 0, so fail stops with exit 1 instead.
proc fail {message} {
    global generator
    puts stderr "$generator: $message"
    exit 1
}

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

# drawing

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# box values takes microns here, because each generator sets the units to microns before it draws
proc place_box {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layers x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    foreach layer $layers {
        paint $layer
    }
}

# the label goes on paint that is already there
proc pin {name index layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area labels
    port make $index
    port class inout
    select clear
}

proc fixed {value} {
    return [format %.3f [expr {abs($value) < 5e-4 ? 0.0 : $value}]]
}

# sizing and output

set sizing_file [setting ELDREF_SIZING views/eldref_bgr.sizing.yaml]
set output [setting ELDREF_BUILD build/eldref_bgr]
if {[catch {yaml::yaml2dict -file $sizing_file} sizing]} {
    fail "$sizing_file is not readable as YAML"
}
