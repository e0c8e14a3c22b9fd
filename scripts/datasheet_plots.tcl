set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl \[RUN_FOLDER\]"
    exit 1
}
if {[llength $argv]} {
    set run [file normalize [lindex $argv 0]]
} else {
    set run [file join $root build signoff poise_rf]
}
set plots [file join $root build plots]
set corners {tt fs_cold ss_cold ff_cold sf_hot}
set colours {tt #4477aa fs_cold #ee6677 ss_cold #228833 ff_cold #aa3377 sf_hot #ddaa33}
set vdd 1.62
set limit_ns 3.0
set read_code 3
set read_window {-0.5 3.0} ;# ns from the clk rise

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

# INPUTS
proc corner_folder {bench corner} {
    global run vdd
    return [file join $run spec $bench ${corner}_vdd_$vdd]
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Plain decimal numbers only, because NaN, Inf and hex pass Tcl's own test.
proc number {path name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs(double($value)) > 1e300} {
        fail "$name in $path is not a number ($value)"
    }
    return $value
}

# The last "name = value" line of a log
proc figure {path text name} {
    set found 0
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            set found 1
        }
    }
    if {!$found} {
        fail "no $name in $path"
    }
    return [number $path $name $value]
}

proc code {path text name} {
    set value [figure $path $text $name]
    if {$value != round($value) || $value < 0 || $value > 15} {
        fail "$name in $path is not a code from 0 to 15 ($value)"
    }
    return [expr {int($value)}]
}

proc read_model {corner} {
    set path [file join [corner_folder model $corner] command.log]
    set text [read_text $path]
    set result [dict create access_ns [figure $path $text access_ns] \
        d0_ns [figure $path $text d0_ns] step_ns [figure $path $text step_ns] \
        cal_code [code $path $text cal_code] applied_code [code $path $text applied_code]]
    set passes {}
    for {set code 0} {$code < 16} {incr code} {
        set pass [figure $path $text pass_code_$code]
        if {$pass != 0 && $pass != 1} {
            fail "pass_code_$code in $path is neither 0 nor 1 ($pass)"
        }
        lappend passes [expr {int($pass)}]
    }
    dict set result passes $passes

    set path [file join [corner_folder model $corner] corner.txt]
    set delays {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*delay_ns\s(.*)$} $line -> rest]} {
            set delays [regexp -all -inline {\S+} $rest]
        }
    }
    if {[llength $delays] != 16} {
        fail "$path has no delay_ns line with 16 values"
    }
    set code 0
    foreach delay $delays {
        dict lappend result delay_ns [number $path delay_ns_$code $delay]
        incr code
    }
    return $result
}

proc read_droop {corner} {
    set path [file join [corner_folder droop $corner] run.log]
    return [figure $path [read_text $path] access_ns]
}

# Columns of an ngspice wrdata file, by vector name with any v() removed, time in ns
proc read_wave {path} {
    set lines [split [string trim [read_text $path]] \n]
    set names {}
    foreach name [regexp -all -inline {\S+} [lindex $lines 0]] {
        regexp {^v\((.*)\)$} $name -> name
        lappend names [string tolower $name]
    }
    foreach name {time clk word0 word1 rbl rblb sae rdata} {
        if {$name ni $names} {
            fail "no $name column in $path"
        }
    }
    set width [llength $names]
    set columns [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            fail "line $line_number of $path has [llength $values] values, not $width"
        }
        foreach name $names value $values {
            dict lappend columns $name [number $path "$name on line $line_number" $value]
        }
    }
    if {$line_number < 3} {
        fail "$path holds no samples"
    }
    dict set columns time [lmap time [dict get $columns time] {expr {$time * 1e9}}]
    return $columns
}

# Time of the first rise of a column through level after start, by linear interpolation
proc rise_time {times values level start} {
    set last_time ""
    foreach time $times value $values {
        if {$time >= $start && $last_time ne "" && $last_value < $level && $value >= $level} {
            return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return ""
}

# SVG HELPERS
proc escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# ImageMagick's own SVG renderer strokes nothing whose stroke-opacity is not
# given on the element itself, so every stroked shape carries it.
proc shape {tag attributes} {
    set out "<$tag"
    dict for {key value} $attributes {
        append out " $key=\"$value\""
    }
    if {[dict exists $attributes stroke]} {
        append out { stroke-opacity="1"}
    }
    return "$out/>\n"
}

proc label {x y text {size 12} {anchor start} {colour black}} {
    return "<text x=\"[format %.1f $x]\" y=\"[format %.1f $y]\" font-size=\"$size\"\
        text-anchor=\"$anchor\" fill=\"$colour\">[escape $text]</text>\n"
}

proc segment {x1 y1 x2 y2 colour {width 1}} {
    set attributes [dict create x1 [format %.1f $x1] y1 [format %.1f $y1] \
        x2 [format %.1f $x2] y2 [format %.1f $y2] stroke $colour stroke-width $width]
    return [shape line $attributes]
}

proc write_png {name width height body} {
    global plots
    file mkdir $plots
    set svg [file join $plots $name.svg]
    set png [file join $plots $name.png]
    set handle [open $svg w]
    puts $handle "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\">"
    puts $handle [shape rect [dict create x 0 y 0 width $width height $height fill white]]
    puts -nonewline $handle $body
    puts $handle "</svg>"
    close $handle

    # ImageMagick writes 16-bit colour by default, so a 128-colour palette keeps the file small.
    if {[catch {exec convert -font DejaVu-Sans $svg -strip -colors 128 PNG8:$png 2>@1} message]} {
        fail "convert failed on $svg: $message"
    }
}

# AXES
# A frame maps data to pixels inside the box left, top, right, bottom.
proc frame {left top right bottom x_low x_high y_low y_high} {
    return [dict create left $left top $top right $right bottom $bottom \
        x_low $x_low x_high $x_high y_low $y_low y_high $y_high]
}

proc x_pixel {frame x} {
    dict with frame {
        return [expr {$left + ($x - $x_low) * ($right - $left) / double($x_high - $x_low)}]
    }
}

proc y_pixel {frame y} {
    dict with frame {
        set pixel [expr {$bottom - ($y - $y_low) * ($bottom - $top) / double($y_high - $y_low)}]
        return [expr {min(max($pixel, $top), $bottom)}]
    }
}

proc tick_step {span count} {
    set raw [expr {$span / double($count)}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        if {$factor * $power >= $raw * 0.999} {
            return [expr {$factor * $power}]
        }
    }
}

proc tick_text {value} {
    set text [format %.6g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc ticks {low high step} {
    set values {}
    for {set index [expr {int(ceil($low / $step - 1e-6))}]} {$index * $step <= $high + $step * 1e-6} {incr index} {
        lappend values [expr {$index * $step}]
    }
    return $values
}

# Box, light grid and left axis ticks, and the bottom ticks unless x_ticks is empty
proc axes {frame y_step y_title x_ticks x_title} {
    set out ""
    dict with frame {}
    foreach value [ticks $y_low $y_high $y_step] {
        set y [y_pixel $frame $value]
        append out [segment $left $y $right $y #dddddd]
        append out [segment [expr {$left - 4}] $y $left $y black]
        append out [label [expr {$left - 7}] [expr {$y + 4}] [tick_text $value] 11 end]
    }
    foreach value $x_ticks {
        set x [x_pixel $frame $value]
        append out [segment $x $bottom $x [expr {$bottom + 4}] black]
        append out [label $x [expr {$bottom + 17}] [tick_text $value] 11 middle]
    }
    append out [shape rect [dict create x $left y $top width [expr {$right - $left}] \
        height [expr {$bottom - $top}] fill none stroke black stroke-width 1]]
    # The renderer turns rotated text the wrong way, so the y title sits above the axis.
    append out [label [expr {$left - 7}] [expr {$top - 9}] $y_title 12 start]
    append out [label [expr {($left + $right) / 2.0}] [expr {$bottom + 34}] $x_title 12 middle]
    return $out
}

proc title {width text} {
    return [label [expr {$width / 2.0}] 20 $text 14 middle]
}

proc footnote {height text} {
    return [label 10 [expr {$height - 8}] $text 10 start #555555]
}

# One legend entry a row from x, y, each a kind (line, point, fill, box, heavy,
# dot), a colour and a text
proc legend {x y entries} {
    set out ""
    foreach {kind colour text} $entries {
        switch $kind {
            line {append out [segment $x [expr {$y - 4}] [expr {$x + 20}] [expr {$y - 4}] $colour 2]}
            point {
                append out [segment $x [expr {$y - 4}] [expr {$x + 20}] [expr {$y - 4}] $colour 2]
                append out [shape circle [dict create cx [expr {$x + 10}] cy [expr {$y - 4}] r 3 fill $colour]]
            }
            fill {append out [shape rect [dict create x $x y [expr {$y - 11}] width 14 height 14 fill $colour]]}
            box {
                append out [shape rect [dict create x $x y [expr {$y - 11}] width 14 height 14 \
                    fill white stroke $colour stroke-width 1]]
            }
            heavy {
                append out [shape rect [dict create x $x y [expr {$y - 11}] width 14 height 14 \
                    fill none stroke $colour stroke-width 3]]
            }
            dot {
                append out [shape rect [dict create x $x y [expr {$y - 11}] width 14 height 14 fill #4477aa]]
                append out [shape circle [dict create cx [expr {$x + 7}] cy [expr {$y - 4}] r 3 fill $colour]]
            }
        }
        append out [label [expr {$x + 27}] $y $text 12 start]
        incr y 20
    }
    return $out
}

proc source_text {} {
    global root run
    set shown $run
    if {[string first $root/ $run] == 0} {
        set shown [string range $run [string length $root/] end]
    }
    return "Source: $shown/spec"
}

# ACCESS TIME
proc plot_access {} {
    global corners model droop limit_ns vdd
    set width 640
    set height 400
    set highest $limit_ns
    foreach corner $corners {
        set highest [expr {max($highest, [dict get $model $corner access_ns], [dict get $droop $corner])}]
    }
    set step [tick_step [expr {$highest * 1.15}] 8]
    set top_value [expr {$step * ceil($highest * 1.15 / $step)}]
    set frame [frame 60 50 470 345 0 [llength $corners] 0 $top_value]

    set out [title $width "Read access time at $vdd V after training, by corner"]
    append out [axes $frame $step "access time (ns)" {} "corner"]
    set bar 24
    set numbers ""
    set index 0
    foreach corner $corners {
        set middle [x_pixel $frame [expr {$index + 0.5}]]
        set bottom [y_pixel $frame 0]
        foreach value [list [dict get $droop $corner] [dict get $model $corner access_ns]] \
                colour {#4477aa #ee6677} x [list [expr {$middle - $bar - 1}] [expr {$middle + 1}]] {
            set y [y_pixel $frame $value]
            append out [shape rect [dict create x [format %.1f $x] y [format %.1f $y] width $bar \
                height [format %.1f [expr {$bottom - $y}]] fill $colour]]
            append numbers [shape rect [dict create x [format %.1f $x] y [format %.1f [expr {$y - 14}]] \
                width $bar height 12 fill white]]
            append numbers [label [expr {$x + $bar / 2.0}] [expr {$y - 4}] [format %.2f $value] 10 middle]
        }
        append out [label $middle [expr {$bottom + 17}] $corner 11 middle]
        incr index
    }
    set y [y_pixel $frame $limit_ns]
    append out [segment [dict get $frame left] $y [dict get $frame right] $y #cc3311 2]
    append out $numbers
    append out [legend 485 70 [list fill #4477aa "transistors" fill #ee6677 "model" \
        line #cc3311 "limit [format %.1f $limit_ns] ns"]]
    append out [label 485 145 "transistors: droop bench" 10 start #555555]
    append out [label 485 159 "model: model bench" 10 start #555555]
    append out [footnote $height "[source_text]/{droop,model}/<corner>_vdd_$vdd (run.log, command.log)"]
    write_png datasheet_access $width $height $out
}

# DELAY LINE
proc plot_delay {} {
    global corners model colours vdd
    set width 640
    set height 400
    set highest 0
    foreach corner $corners {
        set highest [tcl::mathfunc::max $highest {*}[dict get $model $corner delay_ns]]
    }
    set step [tick_step [expr {$highest * 1.1}] 8]
    set top_value [expr {$step * ceil($highest * 1.1 / $step)}]
    set frame [frame 60 50 470 345 -0.5 15.5 0 $top_value]

    set out [title $width "Clock to sense enable delay against code at $vdd V"]
    append out [axes $frame $step "delay (ns)" [ticks 0 15 1] "delay code"]
    set entries {}
    set row 0
    foreach corner $corners {
        set colour [dict get $colours $corner]
        set points {}
        set code 0
        foreach delay [dict get $model $corner delay_ns] {
            lappend points [x_pixel $frame $code] [y_pixel $frame $delay]
            incr code
        }
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            append out [segment $x1 $y1 $x2 $y2 $colour 1.5]
        }
        foreach {x y} $points {
            append out [shape circle [dict create cx [format %.1f $x] cy [format %.1f $y] r 3 fill $colour]]
        }
        lappend entries point $colour $corner
        append out [label 620 [expr {82 + 20 * $row}] [format %.3f [dict get $model $corner step_ns]] 12 end]
        incr row
    }
    append out [label 485 60 "corner" 10 start #555555]
    append out [label 620 60 "step (ns)" 10 end #555555]
    append out [legend 485 82 $entries]
    append out [label 485 195 "step: mean delay increase" 10 start #555555]
    append out [label 485 209 "per code from 0 to 15" 10 start #555555]
    append out [footnote $height "[source_text]/model/<corner>_vdd_$vdd/corner.txt (delay_ns), command.log (step_ns)"]
    write_png datasheet_delay $width $height $out
}

# PASS MAP
proc plot_pass_map {} {
    global corners model vdd
    set width 640
    set height 240
    set pitch 24
    set left 80
    set top 50
    set side 18

    set out [title $width "Model read pass map at $vdd V by delay code and corner"]
    set row 0
    foreach corner $corners {
        set y [expr {$top + $row * $pitch}]
        append out [label [expr {$left - 8}] [expr {$y + $pitch / 2.0 + 4}] $corner 11 end]
        set applied [dict get $model $corner applied_code]
        set trained [dict get $model $corner cal_code]
        set code 0
        foreach pass [dict get $model $corner passes] {
            set x [expr {$left + $code * $pitch + ($pitch - $side) / 2.0}]
            set cell_y [expr {$y + ($pitch - $side) / 2.0}]
            set fill [expr {$pass ? "#4477aa" : "white"}]
            append out [shape rect [dict create x $x y $cell_y width $side height $side \
                fill $fill stroke #777777 stroke-width 1]]
            if {$code == $applied} {
                append out [shape rect [dict create x [expr {$x - 1.5}] y [expr {$cell_y - 1.5}] \
                    width [expr {$side + 3}] height [expr {$side + 3}] fill none stroke black stroke-width 3]]
            }
            if {$code == $trained} {
                append out [shape circle [dict create cx [expr {$x + $side / 2.0}] \
                    cy [expr {$cell_y + $side / 2.0}] r 3.5 fill [expr {$pass ? "white" : "black"}]]]
            }
            incr code
        }
        incr row
    }
    set bottom [expr {$top + [llength $corners] * $pitch}]
    for {set code 0} {$code < 16} {incr code} {
        append out [label [expr {$left + ($code + 0.5) * $pitch}] [expr {$bottom + 16}] $code 11 middle]
    }
    append out [label [expr {$left + 8 * $pitch}] [expr {$bottom + 34}] "delay code" 12 middle]
    append out [legend 485 70 [list fill #4477aa "pass" box #777777 "fail" \
        heavy black "applied code" dot white "trained code T"]]
    append out [footnote $height "[source_text]/model/<corner>_vdd_$vdd/command.log (pass_code_*, cal_code, applied_code)"]
    write_png datasheet_pass_map $width $height $out
}

# ONE READ
proc plot_read {} {
    global wave edge read_code read_window vdd
    set width 640
    set height 400
    set word word[expr {$read_code % 2}]
    set times [dict get $wave time]
    lassign $read_window low high
    set frame [frame 60 50 470 345 $low $high 0 1.8]

    set out [title $width "One read at tt, $vdd V, code $read_code ($word read)"]
    append out [axes $frame 0.2 "voltage (V)" [ticks $low $high 0.5] "time from clk rise (ns)"]
    set signals [list clk #777777 $word #ddaa33 rbl #4477aa rblb #66ccee sae #ee6677 rdata #228833]
    set entries {}
    foreach {signal colour} $signals {
        append out [trace $frame $times [dict get $wave $signal] $edge $colour]
        lappend entries line $colour $signal
    }
    append out [legend 485 70 $entries]
    append out [label 485 195 [format "clk rise at %.3f ns" $edge] 10 start #555555]
    append out [label 485 209 "(50% of $vdd V)" 10 start #555555]
    append out [footnote $height "[source_text]/model/tt_vdd_$vdd/read_wave.txt"]
    write_png datasheet_read $width $height $out
}

# Lines through the samples inside the frame, cut at its left and right
# edges. A sample within half a pixel of the last one drawn is skipped, but
# the sample before the next one drawn is kept, so an edge after a flat
# stretch stays sharp.
proc trace {frame times values offset colour} {
    set low [dict get $frame x_low]
    set high [dict get $frame x_high]
    set samples {}
    set last ""
    foreach time $times value $values {
        set time [expr {$time - $offset}]
        if {$time >= $low && $last ne ""} {
            lassign $last last_time last_value
            foreach edge [list $low $high] {
                if {$last_time < $edge && $time > $edge} {
                    lappend samples $edge [expr {$last_value + ($value - $last_value) \
                        * ($edge - $last_time) / ($time - $last_time)}]
                }
            }
        }
        if {$time > $high} {
            break
        }
        if {$time >= $low} {
            lappend samples $time $value
        }
        set last [list $time $value]
    }

    set out ""
    set kept ""
    set previous ""
    foreach {time value} $samples {
        set point [list [x_pixel $frame $time] [y_pixel $frame $value]]
        if {$kept eq ""} {
            set kept $point
            set previous $point
            continue
        }
        lassign $kept kept_x kept_y
        lassign $point x y
        if {abs($y - $kept_y) >= 0.5 || $x - $kept_x >= 40} {
            if {$previous ne $kept} {
                append out [segment $kept_x $kept_y {*}$previous $colour 1.5]
                lassign $previous kept_x kept_y
            }
            append out [segment $kept_x $kept_y $x $y $colour 1.5]
            set kept $point
        }
        set previous $point
    }
    if {$previous ne $kept} {
        append out [segment {*}$kept {*}$previous $colour 1.5]
    }
    return $out
}

# READ EVERYTHING
# Every input is checked before the first plot is drawn, so a bad run leaves
# the previous plots in doc/ untouched.
set model [dict create]
set droop [dict create]
foreach corner $corners {
    dict set model $corner [read_model $corner]
    dict set droop $corner [read_droop $corner]
}
set wave_path [file join [corner_folder model tt] read_wave.txt]
set wave [read_wave $wave_path]
# The clock period of the deck that made the wave, so that the read is found
# in the cycle that read_code names.
set deck_path [file join [corner_folder model tt] read_path.sp]
if {![regexp -line {^\.param period=([0-9.]+)n\s*$} [read_text $deck_path] -> period_ns]} {
    fail "no .param period in $deck_path"
}
set start [expr {($read_code + 0.5) * $period_ns - 1.0}]
set edge [rise_time [dict get $wave time] [dict get $wave clk] [expr {$vdd / 2.0}] $start]
if {$edge eq ""} {
    fail "no clk rise after $start ns in $wave_path"
}
set finish [lindex [dict get $wave time] end]
if {$finish < $edge + [lindex $read_window 1]} {
    fail "$wave_path ends at $finish ns, before the read window does"
}

# PLOTS
plot_access
plot_delay
plot_pass_map
plot_read
foreach name {access delay pass_map read} {
    file copy -force [file join $plots datasheet_$name.png] [file join $root doc]
    puts "wrote doc/datasheet_$name.png"
}
