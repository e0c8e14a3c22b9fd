if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/layout_png.tcl CELL \[WIDTH\]"
    exit 1
}
set cell [lindex $argv 0]
set width [expr {[llength $argv] > 1 ? [lindex $argv 1] : 300}]
set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout $cell.gds]
set pnm [file join $root build layout $cell.pnm]
set plot [file join $root build layout $cell.plot.tcl]
set png [file join $root doc layout_$cell.png]
if {![file exists $gds]} {
    puts stderr "no layout at $gds"
    exit 1
}

# MAGIC PLOT
# Magic reads the GDS into a scratch folder, so no .mag next to the layout is overwritten.
set scratch [file join $root build layout plot_$cell]
file mkdir $scratch
# The kit's pnm plot style takes its colours from the display, which -dnull never
# loads, so a scratch copy of the technology reads Magic's raster styles and names
# a style for every drawn layer.
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set styles {
    nwell nwell ndiff ndiffusion pdiff pdiffusion nsubdiff ndiffusion psubdiff pdiffusion
    ndiffc ndiffusion pdiffc pdiffusion nsubdiffcont ndiffusion psubdiffcont pdiffusion
    poly polysilicon polycont polysilicon nmos ntransistor pmos ptransistor
    locali pbase viali metal1 metal1 metal1 via1 metal2 metal2 metal2 via2 metal3 metal3 metal3
}
set draws ""
foreach {layer style} $styles { append draws "     draw $layer $style\n" }
set handle [open [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] r]
set tech [read $handle]
close $handle
regsub {(\n\s*style pnm\s*\n)(\s*default\s*\n)} $tech "\\1     color\n     dstyle\n\\2$draws" tech
set handle [open [file join $scratch sky130A.tech] w]
puts -nonewline $handle $tech
close $handle

set handle [open $plot w]
puts $handle "cd $scratch"
puts $handle "tech load [file join $scratch sky130A.tech]"
puts $handle "gds read $gds"
puts $handle "load $cell"
puts $handle "select top cell"
puts $handle "plot pnm $pnm $width *"
puts $handle "quit -noprompt"
close $handle
exec magic -dnull -noconsole -rcfile $rc $plot >@ stdout 2>@ stderr

# PNM HEADER
set handle [open $pnm rb]
set data [read $handle]
close $handle
if {![regexp {\AP6\s+(?:#[^\n]*\n\s*)*(\d+)\s+(\d+)\s+(\d+)\s} $data header columns rows maximum] || $maximum != 255} {
    puts stderr "unexpected PNM header in $pnm"
    exit 1
}
set pixels [string range $data [string length $header] end]

# PNG CHUNKS
proc chunk {type body} {
    set tagged $type$body
    return [binary format I [string length $body]]$tagged[binary format I [zlib crc32 $tagged]]
}
set stride [expr {$columns * 3}]
set raw ""
for {set row 0} {$row < $rows} {incr row} {
    append raw \x00 [string range $pixels [expr {$row * $stride}] [expr {($row + 1) * $stride - 1}]]
}
set header [binary format IIccccc $columns $rows 8 2 0 0 0]
set image "\x89PNG\r\n\x1a\n"
append image [chunk IHDR $header] [chunk IDAT [zlib compress $raw 9]] [chunk IEND ""]
file mkdir [file dirname $png]
set handle [open $png wb]
puts -nonewline $handle $image
close $handle
file delete $pnm $plot
file delete -force $scratch
puts "wrote $png ($columns x $rows, [string length $image] bytes)"
