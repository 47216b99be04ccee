# xschem: export the open schematic as SVG to $env(SVG), for the docs' pictures

# The kit's cap and rsil symbols print their values through expressions that cannot read 21.6u,
# so the values are worked out here.
proc ev {args} {
  set expression [join $args]
  regsub -all {([0-9.])u\M} $expression {\1e-6} expression
  if {[catch {uplevel #0 expr $expression} result]} {return $args}
  return [to_eng $result]
}
foreach {name symbol type} [xschem instance_list] {
  if {$symbol ne "sg13g2_pr/rsil.sym"} continue
  regexp {expr_eng\((.*)\)} [xschem getprop symbol $symbol template] -> expression
  foreach key {w l b m} {
    regsub {u$} [xschem getprop instance $name $key] {e-6} value
    regsub -all @$key $expression $value expression
  }
  xschem setprop instance $name value [to_eng $expression] fast
}

# xschem leaves free text out of the drawing box, so the box is widened for the title and notes.
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set x1 [expr {$x1 - 80}]
set y1 [expr {$y1 - 160}]
set x2 [expr {$x2 + 80}]
set y2 [expr {$y2 + 60}]
set svg $env(SVG)
xschem print svg $svg [expr {int(1.5 * ($x2 - $x1))}] [expr {int(1.5 * ($y2 - $y1))}] $x1 $y1 $x2 $y2

# ImageMagick stops on the style classes of a large SVG, so every element gets its style written out.
set handle [open $svg]
set text [read $handle]
close $handle
foreach {all class style} [regexp -all -inline {\.(l[0-9]+)\{([^\}]*)\}} $text] {
  set style [string trim [regsub -all {\s+} $style { }]]
  set text [string map [list "class=\"$class\" style=\"" "style=\"$style " "class=\"$class\"" "style=\"$style\""] $text]
}
set handle [open $svg w]
puts -nonewline $handle $text
close $handle
exit
